# The DTFT figures against biquads known from their equations.
set cases [file join $root tests cases]

# Peak and -3 dB points of the exact bandpass by dense scan and bisection.
proc exact_figures {beta alpha g} {
    set pi [expr {acos(-1.0)}]
    set best 0.0; set wbest 0.0
    for {set k 1} {$k < 20000} {incr k} {
        set w [expr {$pi * $k / 20000}]
        set m [exact_bp $beta $alpha $g $w]
        if {$m > $best} { set best $m; set wbest $w }
    }
    set a [expr {$wbest - $pi / 20000}]; set b [expr {$wbest + $pi / 20000}]
    for {set i 0} {$i < 100} {incr i} {
        set m1 [expr {$a + ($b - $a) / 3}]; set m2 [expr {$b - ($b - $a) / 3}]
        if {[exact_bp $beta $alpha $g $m1] < [exact_bp $beta $alpha $g $m2]} { set a $m1 } else { set b $m2 }
    }
    set f0 [expr {($a + $b) / 2}]
    set peak [exact_bp $beta $alpha $g $f0]
    set level [expr {$peak / sqrt(2.0)}]
    set edges {}
    foreach far [list 1e-9 [expr {$pi - 1e-9}]] {
        set a $f0; set b $far
        for {set i 0} {$i < 100} {incr i} {
            set m [expr {($a + $b) / 2}]
            if {[exact_bp $beta $alpha $g $m] >= $level} { set a $m } else { set b $m }
        }
        lappend edges $a
    }
    return [dict create f0 $f0 gain $peak wb [expr {[lindex $edges 1] - [lindex $edges 0]}]]
}

# The stated allpass has |A| = 1, its centre at arccos(beta) and its bandwidth at
# arccos(2 alpha / (1 + alpha^2)), for both signs of beta.
test allpass_equations {
    foreach {beta alpha} {-0.5 0.75 0.0 0.75 0.75 0.75 0.0 0.5 0.0 0.9375 0.25 0.25 -0.875 0.625} {
        foreach w {0.1 0.7 1.5 2.9} {
            lassign [exact_h $beta $alpha 1.0 $w] br bi nr ni
            # |A|^2 = |2 H_n - 1|^2 = 1 and H_n + H_bp = 1.
            check_close [expr {hypot(2 * $nr - 1, 2 * $ni)}] 1.0 1e-12 "|A| at $beta $alpha $w"
            check_close [expr {$br + $nr}] 1.0 1e-12 "H_bp + H_n"
        }
        set e [exact_figures $beta $alpha 1.0]
        check_close [dict get $e f0] [measure::ideal_w0 $beta] 1e-7 "exact f0 at $beta $alpha"
        check_close [dict get $e gain] 1.0 1e-12 "exact peak at $beta $alpha"
        check_close [dict get $e wb] [measure::ideal_wb $alpha] 1e-7 "exact wb at $beta $alpha"
    }
}

# Known biquads, rendered as the circuit's phased outputs, measured from their files.
foreach {file beta alpha g n} {
    lat_m32_12 -0.5 0.75 1.0 64
    lat_0_12 0.0 0.75 1.0 64
    lat_48_12 0.75 0.75 1.0 64
    lat_0_8 0.0 0.5 1.0 64
    lat_16_12_g99 0.25 0.75 0.99 96
} {
    test known_biquad_$file [list apply {{file beta alpha g n} {
        global cases
        set r [measure::impulse_file $cases/$file.txt 9.75e-6 $n]
        set e [exact_figures $beta $alpha $g]
        check_close [dict get $r f0] [dict get $e f0] [expr {2e-4 * [dict get $e f0]}] "f0"
        check_close [dict get $r wb] [dict get $e wb] [expr {2e-3 * [dict get $e wb]}] "wb"
        check_close [measure::db [dict get $r gain]] [measure::db [dict get $e gain]] 0.01 "gain in dB"
        check_close [dict get $r hn0] [expr {(1 + $g) / 2}] 1e-4 "|H_n(0)|"
        if {$g == 1.0} {
            check {[dict get $r depth_db] > 70} "notch depth [dict get $r depth_db] dB"
        } else {
            # Least |1 + gA| / 2 is (1 - g)/2, at the centre.
            check_close [dict get $r depth_db] [measure::db [expr {(1 + $g) / (1 - $g)}]] 0.15 "notch depth"
        }
        # -3 dB points lie either side of the centre, the bandwidth between them.
        check {[dict get $r lo] < [dict get $r f0] && [dict get $r f0] < [dict get $r hi]} "edges around f0"
        check_close [expr {[dict get $r hi] - [dict get $r lo]}] [dict get $r wb] 1e-15 "wb = hi - lo"
    }} $file $beta $alpha $g $n]
}

# The grid search and its refinement on a response with its peak between grid points.
test dtft_refines {
    lassign [::cases::lattice 0.3 0.8125 [concat 1.0 [lrepeat 299 0.0]]] bp notch
    set r [measure::response $bp $notch]
    check_close [dict get $r f0] [expr {acos(0.3)}] 1e-6 "f0"
    check_close [dict get $r wb] [measure::ideal_wb 0.8125] 1e-5 "wb"
    check_close [dict get $r gain] 1.0 1e-6 "gain"
    check_close [measure::magnitude {1.0 0.5 0.25} 0.0] 1.75 1e-12 "Goertzel at DC"
    check_close [measure::magnitude {1.0 0.5} [expr {acos(-1.0) / 2}]] [expr {hypot(1.0, 0.5)}] 1e-12 "Goertzel at fs/4"
}

# The lengths that the benches read: the exact biquad, cut after each run's samples, keeps its
# figures. At alpha 12 (80 samples) centre and bandwidth within 0.005% and the notch above
# 95 dB; at alpha 8 (48 samples) the same; at alpha 15 (96 samples), read only for its centre
# at beta 0, the centre exact and the response still valid.
test truncation_floor {
    source [file join $root benches lattice.tcl]
    foreach run $::lattice::runs {
        lassign $run code alpha N
        set beta [expr {$code / 64.0}]
        set a [expr {$alpha / 16.0}]
        set x [lrepeat $N 0.0]
        lset x 0 1.0
        lassign [::cases::lattice $beta $a $x] bp notch
        set r [measure::response $bp $notch]
        set w0 [measure::ideal_w0 $beta]
        check_close [expr {([dict get $r f0] / $w0 - 1) * 100}] 0.0 0.005 "centre of $code $alpha cut at $N"
        if {$alpha != 15} {
            set wb [measure::ideal_wb $a]
            check_close [expr {([dict get $r wb] / $wb - 1) * 100}] 0.0 0.005 "bandwidth of $code $alpha cut at $N"
            check {[dict get $r depth_db] > 95} "notch of $code $alpha cut at $N: [dict get $r depth_db] dB"
        }
    }
    check {$measure::length == 80} "default length $measure::length"
}
