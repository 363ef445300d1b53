# The level-shifter bench's readings: enable levels against the register's rules, and each
# enable's change against the window that its phase lines leave.
source [file join $root benches lshift.tcl]

namespace eval ::lscase {
    variable vdd 3.3
    # Phase lines of each clock (from its start), 2 ns linear edges: p1 falls from 612 ns,
    # p2 rises from 624 ns, falls from 1112 ns, p1 rises from 1124 ns.
    variable p1_rise 124e-9
    variable p1_fall 612e-9
    variable p2_rise 624e-9
    variable p2_fall 112e-9
    variable edge 2e-9
    # Enables start to move 1 ns after their opening edge has ended and take 1 ns.
    variable lag 1e-9
    variable ramp 1e-9
}

# Breakpoints {t v} of a line that is high from each rise to the next fall.
proc ::lscase::phase {rises falls stop} {
    variable vdd
    variable edge
    set edges {}
    foreach t $rises { lappend edges [list $t up] }
    foreach t $falls { lappend edges [list $t down] }
    set points [list [list 0.0 0.0]]
    set level 0.0
    foreach e [lsort -real -index 0 $edges] {
        lassign $e t dir
        set to [expr {$dir eq "up" ? $vdd : 0.0}]
        lappend points [list $t $level] [list [expr {$t + $edge}] $to]
        set level $to
    }
    lappend points [list $stop $level]
    return $points
}

# Value of breakpoints at t.
proc ::lscase::at {points t} {
    set prev [lindex $points 0]
    foreach p $points {
        lassign $p t1 v1
        if {$t1 >= $t} {
            lassign $prev t0 v0
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set prev $p
    }
    return [lindex $points end 1]
}

# A run's waveform: the phase lines of the schedule's clocks and enables as the register
# with its shifters would drive them; swap 1 loads beta on p2's fall instead of p1's, and
# stuck {name level} holds one enable.
proc ::lscase::wave {path {swap 0} {stuck {}}} {
    variable vdd
    variable p1_rise
    variable p1_fall
    variable p2_rise
    variable p2_fall
    variable edge
    variable lag
    variable ramp
    set period $::lshift::period
    set clocks [llength $::lshift::schedule]
    set stop [expr {$clocks * $period + 0.2e-6}]
    set r1 {}; set f1 {}; set r2 {}; set f2 {}
    for {set k 0} {$k < $clocks} {incr k} {
        set base [expr {$k * $period}]
        lappend f1 [expr {$base + $p1_fall}]
        lappend r2 [expr {$base + $p2_rise}]
        lappend f2 [expr {$base + $period + $p2_fall}]
        lappend r1 [expr {$base + $period + $p1_rise}]
    }
    set lines(p1) [phase $r1 $f1 $stop]
    set lines(p2) [phase $r2 $f2 $stop]
    # register events: loads at each fall's end plus the lag, resets at the input change
    set events {}
    foreach t $f1 { lappend events [list [expr {$t + $edge + $lag}] [expr {$swap ? "none" : "p1"}]] }
    foreach t $f2 { lappend events [list [expr {$t + $edge + $lag}] [expr {$swap ? "both" : "p2"}]] }
    for {set k 0} {$k < $clocks} {incr k} {
        lappend events [list [expr {$k * $period + $::lshift::change + $lag}] in]
    }
    set names {b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 clr}
    set reg {0 0 1 0}
    set state [::lshift::bits 0 0 1]
    foreach name $names { set pts($name) [list [list 0.0 [expr {[dict get $state $name] * $vdd}]]] }
    foreach e [lsort -real -index 0 $events] {
        lassign $e t kind
        if {$kind eq "in"} {
            set row [::lshift::row_at [expr {$t - $lag}]]
        } else {
            set row [::lshift::row_at [expr {$t - $lag - $edge}]]
        }
        switch $kind {
            none {}
            both {
                set reg [::lshift::register $reg p2 $row]
                lassign $reg beta alpha clr count
                lassign $row rst ld bin
                if {$rst && !$clr && $ld} { lset reg 0 [::lshift::saturate $bin] }
            }
            default { set reg [::lshift::register $reg $kind $row] }
        }
        lassign $reg beta alpha clr
        set new [::lshift::bits $beta $alpha $clr]
        foreach name $names {
            if {[dict get $new $name] != [dict get $state $name]} {
                lappend pts($name) [list $t [expr {[dict get $state $name] * $vdd}]] \
                    [list [expr {$t + $ramp}] [expr {[dict get $new $name] * $vdd}]]
            }
        }
        set state $new
    }
    foreach name $names { lappend pts($name) [list $stop [expr {[dict get $state $name] * $vdd}]] }
    if {$stuck ne {}} {
        lassign $stuck name level
        set pts($name) [list [list 0.0 $level] [list $stop $level]]
    }
    set lines_all [concat {p1 p2} $names]
    set times {}
    foreach name {p1 p2} { foreach p $lines($name) { lappend times [lindex $p 0] } }
    foreach name $names {
        foreach p $pts($name) { lappend times [lindex $p 0] }
        set lines($name) $pts($name)
    }
    set rows [list "time [join $lines_all { }]"]
    foreach t [lsort -real -unique $times] {
        set row [format %.12e $t]
        foreach name $lines_all { append row [format " %.9e" [at $lines($name) $t]] }
        lappend rows $row
    }
    ::cases::write $path "[join $rows \n]\n"
}

test lshift_known_window {
    set dir [scratch lshift_known]
    ::lscase::wave $dir/wave.txt
    set r [::lshift::measure_run $dir/wave.txt 3.3]
    check {[dict get $r errors] == 0} "errors [dict get $r errors]: [dict get $r lines]"
    check {[dict get $r timed] > 40} "only [dict get $r timed] changes timed"
    # after: the change starts 1 ns after the fall's end, which is 0.2 ns past its 10% point
    check_close [dict get $r after] 1.2e-9 1e-13 "time after the opening edge"
    # margin: the closing line reaches 10% 0.2 ns into its rise, 10.2 ns after the change ends
    check_close [dict get $r margin] 8.2e-9 1e-13 "time before the closing edge"
    # delay: change mid point 2.5 ns after the fall's half-supply point
    check_close [dict get $r delay] 2.5e-9 1e-13 "delay"
    set lines [::lshift::figures [list known $r]]
    check {[lrange $lines 0 3] eq {{errors = 0} {after_ns = 1.2000} {margin_ns = 8.2000} {delay_ns = 2.5000}}} "figures: $lines"
}

# Codes loaded on p2's fall: the beta enables change inside phi2, past their window, and the
# mid phi2 reads find the old code.
test lshift_swapped_edge_fails {
    set dir [scratch lshift_swapped]
    ::lscase::wave $dir/wave.txt 1
    set r [::lshift::measure_run $dir/wave.txt 3.3]
    check {[dict get $r margin] < 0} "margin [dict get $r margin]"
    check {[dict get $r errors] > 0} "no wrong read"
    check {[llength [lsearch -all -glob [dict get $r lines] "b* outside its window*"]] > 0} "lines: [dict get $r lines]"
    set lines [::lshift::figures [list swapped $r]]
    check {[regexp {^margin_ns = -} [lindex $lines 2]]} "figures: $lines"
}

test lshift_stuck_enable_counts {
    set dir [scratch lshift_stuck]
    ::lscase::wave $dir/wave.txt 0 {a2 0.0}
    set r [::lshift::measure_run $dir/wave.txt 3.3]
    check {[dict get $r errors] > 0} "a stuck enable read right"
    # six reads where a2 is high (alpha 15 and 5), and its four changes not seen
    check {[dict get $r errors] == 10} "errors [dict get $r errors]"
    set lines [dict get $r lines]
    check {[llength [lsearch -all -glob $lines "a2 *"]] == [llength $lines]} "lines: $lines"
}

test lshift_missing_file_fails {
    set dir [scratch lshift_missing]
    check_error {::lshift::measure_run $dir/wave.txt 3.3} {MEASURE FILE} {no waveform file}
}

test lshift_garbled_file_fails {
    set dir [scratch lshift_garbled]
    ::lscase::wave $dir/wave.txt
    set text [read_file $dir/wave.txt]
    set rows [split $text \n]
    set k [expr {[llength $rows] / 2}]
    lset rows $k [string map {e-0 x-0} [lindex $rows $k]]
    ::cases::write $dir/wave.txt [join $rows \n]
    check_error {::lshift::measure_run $dir/wave.txt 3.3} {MEASURE FILE} {not a number}
}

test lshift_missing_column_fails {
    set dir [scratch lshift_column]
    ::lscase::wave $dir/wave.txt
    set text [read_file $dir/wave.txt]
    ::cases::write $dir/wave.txt [regsub {^time p1 p2 b6} $text {time p1 p2 bx}]
    check_error {::lshift::measure_run $dir/wave.txt 3.3} {MEASURE FILE} {no column b6}
}

test lshift_short_run_fails {
    set dir [scratch lshift_short]
    ::lscase::wave $dir/wave.txt
    set rows [split [string trim [read_file $dir/wave.txt]] \n]
    ::cases::write $dir/wave.txt "[join [concat [lrange $rows 0 0] [lrange $rows 1 [expr {[llength $rows] / 3}]]] \n]\n"
    check_error {::lshift::measure_run $dir/wave.txt 3.3} {MEASURE BENCH} {p1 falls}
}

# A run with no timed change leaves the timing figures nan, never a pass.
test lshift_nothing_timed_is_nan {
    set r [dict create errors 0 after {} margin {} delay {} timed 0 lines {}]
    set lines [::lshift::figures [list empty $r]]
    check {[lrange $lines 0 3] eq {{errors = 0} {after_ns = nan} {margin_ns = nan} {delay_ns = nan}}} "figures: $lines"
}

test lshift_expected_codes {
    # saturation and the register's code bits
    check {[::lshift::saturate -64] == -63 && [::lshift::saturate 5] == 5} "saturation"
    set b [::lshift::bits -63 10 0]
    check {[dict get $b b6] == 1 && [dict get $b b0] == 1 && [dict get $b b1] == 0 && [dict get $b a1] == 1 && [dict get $b a0] == 0 && [dict get $b clr] == 0} "bits $b"
    set resets [::lshift::resets]
    check {[llength $resets] == 2} "resets $resets"
    foreach got [concat {*}$resets] want {0.0 1.35e-6 8.35e-6 10.35e-6} { check_close $got $want 1e-15 "reset edge" }
}
