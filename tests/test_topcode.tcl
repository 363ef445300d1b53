# The top-code bench's readings: the largest excursion of any OTA output and the zero-input
# levels at the end of each output's valid phase.
source [file join $root benches topcode.tcl]

# A wave dict on a 5 ns grid over n periods: the clock lines of the cases, vref, vin at
# vref, and each OTA output at vref plus its level; extra: {column {time value} ...} adds
# a point value at one instant (the rest of the column keeps its level).
proc topcode_wave {n levels {extra {}}} {
    set step 5e-9
    set count [expr {int(round($n * $::cases::period / $step))}]
    set wave [dict create]
    foreach column {time p1 p2 vin vref dout iout gout qout sout vout vband vnotch} {
        dict set wave $column {}
    }
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        dict lappend wave time $t
        dict lappend wave p1 [::cases::clock $t $::cases::p1_rise $::cases::p1_fall]
        dict lappend wave p2 [::cases::clock $t $::cases::p2_rise $::cases::p2_fall]
        dict lappend wave vin $::cases::vref
        dict lappend wave vref $::cases::vref
        dict for {column level} $levels {
            set v [expr {$::cases::vref + $level}]
            if {[dict exists $extra $column]} {
                lassign [dict get $extra $column] at value
                if {abs($t - $at) < $step / 2} { set v [expr {$::cases::vref + $value}] }
            }
            dict lappend wave $column $v
        }
    }
    return $wave
}

set ::topcode_levels {dout -0.1155 iout 0.1297 gout -0.004 qout 0.0301 sout 0.1888
    vout -0.1401 vband -0.0174 vnotch 0.0273}

test topcode_swing_largest_output {
    set wave [topcode_wave 40 $::topcode_levels]
    lassign [::topcode::swing $wave] worst where
    check_close $worst 0.1888 1e-9 "largest excursion"
    check {$where eq "S"} "at $where"
}

# A spike on one output counts once the quiet clocks after clr have passed, not before.
test topcode_swing_after_quiet {
    set late [expr {($measure::clear + $::topcode::quiet + 2) * $::cases::period}]
    set wave [topcode_wave 40 $::topcode_levels [list qout [list $late -0.6]]]
    lassign [::topcode::swing $wave] worst where
    check_close $worst 0.6 1e-9 "excursion after the quiet clocks"
    check {$where eq "Q"} "at $where"
    set early [expr {($measure::clear + 2) * $::cases::period}]
    set wave [topcode_wave 40 $::topcode_levels [list qout [list $early -0.9]]]
    lassign [::topcode::swing $wave] worst where
    check_close $worst 0.1888 1e-9 "excursion with a spike before the quiet clocks"
}

test topcode_swing_needs_quiet_points {
    set wave [topcode_wave [expr {$measure::clear + $::topcode::quiet - 1}] $::topcode_levels]
    check_error {::topcode::swing $wave} {MEASURE FILE} {no time point}
}

test topcode_levels_each_stage {
    set wave [topcode_wave 30 $::topcode_levels]
    set levels [::topcode::levels $wave 20.75e-6]
    foreach {column stage} {dout D iout I gout G qout Q sout S vout V vband BP vnotch N} {
        check_close [dict get $levels $stage] [dict get $::topcode_levels $column] 1e-9 "level of $stage"
    }
}

test topcode_levels_need_a_baseline {
    set wave [topcode_wave 30 $::topcode_levels]
    check_error {::topcode::levels $wave 3.75e-6} {MEASURE BENCH} {fewer than}
}

# Each group prints its own figures; a run that did not finish leaves its group's nan.
test topcode_figures_groups {
    set runs {{63 12 0.1 top} {-63 12 0.006 m63}}
    set good [dict create swing 0.27 at S levels {S 0.19} response [dict create f0 [measure::ideal_w0 [expr {63 / 64.0}]]]]
    set results [dict create {63 12} $good {-63 12} [dict create failed "topcode: run -63 12 failed: stopped"]]
    set lines [::topcode::figures $runs $results]
    foreach want {"swing_v = 0.2700" "f0_err_pct = 0.0000" "m63_swing_v = nan" "m63_f0_err_pct = nan"} {
        check {$want in $lines} "no line '$want' in: $lines"
    }
    check {[lsearch -glob $lines "note: code -63 alpha 12 has no figures: *"] >= 0} "no note on the failed run"
}

test topcode_figures_invalid_run {
    set runs {{56 12 0.1 top} {63 12 0.1 top}}
    set good [dict create swing 0.1 at S levels {S 0.02} response [dict create f0 [measure::ideal_w0 [expr {56 / 64.0}]]]]
    set bad [dict create swing 0.3 at S levels {S 0.19} invalid "notch gain at DC is -4 dB"]
    set lines [::topcode::figures $runs [dict create {56 12} $good {63 12} $bad]]
    check {"swing_v = 0.3000" in $lines} "swing: $lines"
    check {"f0_err_pct = nan" in $lines} "centre: $lines"
}
