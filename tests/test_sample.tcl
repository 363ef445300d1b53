# Clock edges and the samples read at the ends of the phases.
set cases [file join $root tests cases]

test edges_at_half_swing {
    set t {0 1e-9 2e-9 3e-9 10e-9 11e-9 12e-9}
    set v {3.3 3.3 0.0 0.0 3.3 3.3 0.3}
    set e [measure::falling_edges $t $v]
    check {[llength $e] == 2} "edges: $e"
    check_close [lindex $e 0] 1.5e-9 1e-18 "first crossing"
    # Half the whole swing, 1.65 V, between 3.3 V and 0.3 V: 11 ns + 0.55 ns.
    check_close [lindex $e 1] 11.55e-9 1e-18 "second crossing"
}

test edges_need_a_swing {
    check {[llength [measure::falling_edges {0 1 2} {1.65 1.66 1.65}]] == 0} "edges on a flat line"
}

# Each sequence holds exactly the rendered samples: x at end phi1(n), bp at end
# phi2(n), notch at end phi1(n+1), less vref.
test samples_align {
    set s [measure::sample [measure::read_wave $cases/lat_0_12.txt]]
    set x [lrepeat 10 0.0]
    lappend x $::cases::step
    lappend x {*}[lrepeat 66 0.0]
    lassign [::cases::lattice 0.0 0.75 $x] bp notch
    check {[llength [dict get $s x]] >= 75} "only [llength [dict get $s x]] samples"
    for {set k 0} {$k < 75} {incr k} {
        check_close [lindex [dict get $s t] $k] [expr {$k * 1e-6 + 482.5e-9}] 1e-15 "p1 edge $k"
        check_close [lindex [dict get $s x] $k] [expr {[lindex $x $k] + $::cases::in_offset}] 2e-6 "x $k"
        check_close [lindex [dict get $s bp] $k] [expr {[lindex $bp $k] + $::cases::bp_offset}] 2e-6 "bp $k"
        check_close [lindex [dict get $s notch] $k] [expr {[lindex $notch $k] + $::cases::n_offset}] 2e-6 "notch $k"
    }
}

test impulse_normalised {
    set s [measure::sample [measure::read_wave $cases/lat_0_12.txt]]
    set imp [measure::impulse $s 9.75e-6 64]
    check {[dict get $imp k0] == 10} "step found at sample [dict get $imp k0]"
    check_close [dict get $imp amp] $::cases::step 2e-6 "step amplitude"
    check_close [dict get $imp x_base] $::cases::in_offset 2e-6 "vin's baseline"
    check_close [dict get $imp bp_base] $::cases::bp_offset 2e-6 "vband's baseline"
    check_close [dict get $imp notch_base] $::cases::n_offset 2e-6 "vnotch's baseline"
    lassign [::cases::lattice 0.0 0.75 [concat 1.0 [lrepeat 63 0.0]]] bp notch
    foreach name {bp notch} want [list $bp $notch] {
        set got [dict get $imp $name]
        check {[llength $got] == 64} "$name has [llength $got] samples"
        foreach g $got w $want i [lsearch -all $want *] {
            check_close $g $w 3e-5 "h_$name $i"
        }
    }
}

# Read with p1 and p2 exchanged, the outputs are caught in reset.
test swapped_phases_fail {
    set s [measure::sample [measure::read_wave $cases/lat_0_12_swapped.txt]]
    set imp [measure::impulse $s 9.75e-6 64]
    check_error {measure::response [dict get $imp bp] [dict get $imp notch]} {MEASURE INVALID} {bandpass response is zero}
}

test step_must_be_there {
    set s [measure::sample [measure::read_wave $cases/lat_0_12.txt]]
    # A step time one period late finds sample 11, where x is back at its base.
    check_error {measure::impulse $s 10.75e-6 32} {MEASURE BENCH} {not a one-sample step}
    check_error {measure::impulse $s 9.75e-6 32 0.2} {MEASURE BENCH} {step is 0.0985 V, not near 0.2 V}
    check_error {measure::impulse $s 3.75e-6 32} {MEASURE BENCH} {only 4 samples before the step}
}

# A clock that skips an edge (p1 held high through sample 30) is not the bench's clock.
test irregular_clock_fails {
    set dir [scratch irregular]
    set chan [open $cases/lat_0_12.txt r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] > 30.1e-6 && [lindex $f 0] < 30.99e-6} { lset f 1 3.3 }
        lappend out [join $f]
    }
    ::cases::write $dir/wave.txt "[join $out \n]\n"
    check_error {measure::sample [measure::read_wave $dir/wave.txt]} {MEASURE BENCH} {p1 period 1.51e-06 s is not near 1e-06 s}
}
