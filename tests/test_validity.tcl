# Responses that must not count, and the bounds of the validity rules.
set cases [file join $root tests cases]

# The good response at the same length passes, so each failure below is its defect's.
test notch_good_at_32 {
    set r [measure::impulse_file $cases/lat_0_12.txt 9.75e-6 32]
    check {abs([measure::db [dict get $r hn0]]) < 0.2} "|H_n(0)| of the good case"
}
test notch_dead {
    check_error {measure::impulse_file $cases/notch_dead.txt 9.75e-6 32} {MEASURE INVALID} {notch gain at DC is (zero|-\d+\.\d+ dB), not within 1 dB}
}
test notch_flat {
    check_error {measure::impulse_file $cases/notch_flat.txt 9.75e-6 32} {MEASURE INVALID} {bandpass response is zero}
}
test notch_drift {
    check_error {measure::impulse_file $cases/notch_drift.txt 9.75e-6 32} {MEASURE INVALID} {notch gain at DC is [0-9.]+ dB, not within 1 dB}
}
test notch_reset_level {
    check_error {measure::impulse_file $cases/notch_reset.txt 9.75e-6 32} {MEASURE INVALID} {notch gain at DC is (zero|-\d+\.\d+ dB)}
}

# Scaled ideal responses either side of the bounds: 1 dB on |H_n(0)|, 3 dB on the peak.
proc scaled {list k} {
    set out {}
    foreach v $list { lappend out [expr {$v * $k}] }
    return $out
}
test validity_bounds {
    lassign [::cases::lattice 0.0 0.75 [concat 1.0 [lrepeat 199 0.0]]] bp notch
    measure::response $bp [scaled $notch [expr {10 ** (0.9 / 20)}]]
    measure::response $bp [scaled $notch [expr {10 ** (-0.9 / 20)}]]
    check_error {measure::response $bp [scaled $notch [expr {10 ** (1.1 / 20)}]]} {MEASURE INVALID} {notch gain at DC is 1.10 dB}
    check_error {measure::response $bp [scaled $notch [expr {10 ** (-1.1 / 20)}]]} {MEASURE INVALID} {notch gain at DC is -1.10 dB}
    measure::response [scaled $bp [expr {10 ** (2.9 / 20)}]] $notch
    check_error {measure::response [scaled $bp 0.5] $notch} {MEASURE INVALID} {bandpass gain at the peak is -6.02 dB}
    check_error {measure::response [scaled $bp 2.0] $notch} {MEASURE INVALID} {bandpass gain at the peak is 6.02 dB}
    # A sign error on the whole notch: |H_n(0)| is still 1, but it is no notch.
    set r [measure::response $bp [scaled $notch -1.0]]
    check {[dict get $r depth_db] > 70} "sign of the notch should not matter to |H|"
}

# No -3 dB point on one side: a lowpass, a highpass.
test needs_both_edges {
    lassign [::cases::lattice 0.0 0.75 [concat 1.0 [lrepeat 199 0.0]]] bp notch
    check_error {measure::response {0.5 0.5} $notch} {MEASURE INVALID} {no -3 dB point below its peak}
    check_error {measure::response {0.5 -0.5} $notch} {MEASURE INVALID} {no -3 dB point above its peak}
}

# The least notch gain is sought within f0 +- wb/2 only: a notch zero moved off the
# bandpass centre by 0.75 wb, either way, is not found; the depth is the window edge's.
test notch_window {
    set pi [expr {acos(-1.0)}]
    set wb [measure::ideal_wb 0.75]
    set imp [concat 1.0 [lrepeat 299 0.0]]
    lassign [::cases::lattice 0.0 0.75 $imp] bp -
    foreach side {1 -1} {
        set beta [expr {cos($pi / 2 + $side * 0.75 * $wb)}]
        lassign [::cases::lattice $beta 0.75 $imp 0.99] - notch
        set r [measure::response $bp $notch]
        set least Inf
        for {set i 0} {$i <= 2000} {incr i} {
            set w [expr {[dict get $r f0] - [dict get $r wb] / 2 + [dict get $r wb] * $i / 2000}]
            set least [expr {min($least, [exact_n $beta 0.75 0.99 $w])}]
        }
        check_close [dict get $r depth_db] [measure::db [expr {0.995 / $least}]] 0.01 "depth, zero on side $side"
        check {[dict get $r depth_db] < 30} "depth [dict get $r depth_db] dB on side $side"
    }
}
