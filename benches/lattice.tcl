# benlat lattice bench: five impulse runs at one corner, in parallel, and their figures.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib runner.tcl]

namespace eval ::lattice {
    # (beta code, alpha code, samples read): three centres at alpha 12, then two alphas at
    # beta 0. Each reads enough of its response for the exact biquad's figures to stand
    # within 0.005% (alpha 8 and 12); at alpha 15 (pole radius 0.968) only the centre is
    # used, and 96 samples leave it exact at beta 0 (tests: truncation_floor).
    variable runs {{-32 12 80} {0 12 80} {48 12 80} {0 8 48} {0 15 96}}
}

proc ::lattice::name {beta alpha} {
    return [format "run_%s_%d" [string map {- m} $beta] $alpha]
}

# The body benches/impulse.sp holds the core, its sources and loads, .tran to {tstop},
# vin up 100 mV at {tstep} for one period, and in its control section wr_singlescale,
# wr_vecnames and "wrdata wave.txt p1 p2 vband vnotch vin vref".
proc ::lattice::deck {beta alpha N header netlist root corner} {
    return [join [list \
        "* benlat lattice impulse, beta code $beta, alpha code $alpha, $N samples, corner $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [runner::bits $beta $alpha] \
        ".param tmax=[lindex $::runner::steps 0]" \
        {*}[measure::impulse_params $N] \
        ".include \"[file join $root benches impulse.sp]\"" \
        ".end"] \n]\n
}

proc ::lattice::fixed {x} {
    return [format %.4f $x]
}

# Figure lines from the measured runs: a dict "beta alpha" (codes) -> {valid RESPONSE}
# (the dict of measure::response) or {invalid REASON}, and a dict "beta alpha" -> {vband
# vnotch}, the baselines before the step in V from vref. Valid figures first, then nan
# ones, then a note for each run that does not count. The outputs' offsets of beta 0 at
# alpha 12 are printed whether its response counts or not; no row judges them.
proc ::lattice::figures {results {offsets {}}} {
    set valid {}
    set void {}
    set notes {}
    dict for {key r} $results {
        if {[lindex $r 0] ne "valid"} {
            lassign $key beta alpha
            lappend notes "note: run beta code $beta alpha code $alpha does not count: [lindex $r 1]"
        }
    }
    set centres {{-32 12} {0 12} {48 12}}
    foreach {figure how} {f0_err_pct f0 bw_err_pct wb bp_gain_db gain} {
        foreach key $centres {
            lassign $key beta alpha
            if {![counts $results $key]} { lappend void "$figure = nan"; continue }
            set r [lindex [dict get $results $key] 1]
            switch $how {
                f0 {
                    set w [measure::ideal_w0 [expr {$beta / 64.0}]]
                    set v [expr {([dict get $r f0] - $w) / $w * 100.0}]
                }
                wb {
                    set w [measure::ideal_wb [expr {$alpha / 16.0}]]
                    set v [expr {([dict get $r wb] - $w) / $w * 100.0}]
                }
                gain { set v [measure::db [dict get $r gain]] }
            }
            lappend valid "$figure = [fixed $v]"
        }
    }
    if {[counts $results {*}$centres]} {
        set bws {}
        foreach key $centres { lappend bws [dict get [lindex [dict get $results $key] 1] wb] }
        lappend valid "bw_spread_pct = [fixed [spread $bws]]"
    } else {
        lappend void "bw_spread_pct = nan"
    }
    if {[counts $results {0 8} {0 15}]} {
        set a [dict get [lindex [dict get $results {0 8}] 1] f0]
        set b [dict get [lindex [dict get $results {0 15}] 1] f0]
        lappend valid "f0_shift_pct = [fixed [expr {abs($a - $b) / acos(0.0) * 100.0}]]"
    } else {
        lappend void "f0_shift_pct = nan"
    }
    if {[counts $results {0 12}]} {
        lappend valid "notch_db = [fixed [dict get [lindex [dict get $results {0 12}] 1] depth_db]]"
    } else {
        lappend void "notch_db = nan"
    }
    if {[dict exists $offsets {0 12}]} {
        lassign [dict get $offsets {0 12}] band notch
        lappend valid "vband_offset_mv = [format %.3f [expr {$band * 1e3}]]" \
            "vnotch_offset_mv = [format %.3f [expr {$notch * 1e3}]]"
    } else {
        lappend void "vband_offset_mv = nan" "vnotch_offset_mv = nan"
    }
    return [concat $valid $void $notes]
}

# Whether every run of the keys was measured and counts.
proc ::lattice::counts {results args} {
    foreach key $args {
        if {![dict exists $results $key] || [lindex [dict get $results $key] 0] ne "valid"} { return 0 }
    }
    return 1
}

# (max - min) / mean, in percent.
proc ::lattice::spread {values} {
    set hi [tcl::mathfunc::max {*}$values]
    set lo [tcl::mathfunc::min {*}$values]
    return [expr {($hi - $lo) / [measure::mean $values] * 100.0}]
}

proc ::lattice::main {} {
    variable runs
    global root
    lassign [runner::settings] header netlist top corner command
    set decks {}
    set dirs {}
    foreach run $runs {
        lassign $run beta alpha N
        set dir [file join $top [name $beta $alpha]]
        lappend decks "$beta $alpha" $dir [deck $beta $alpha $N $header $netlist $root $corner]
        lappend dirs $dir
        dict set clocks "$beta $alpha" [runner::clocks [measure::stop_time $N] $measure::period]
    }
    runner::run_or_exit lattice $decks $netlist $command $clocks
    set failed 0
    set results [dict create]
    set offsets [dict create]
    foreach run $runs dir $dirs {
        set wave [file join $dir wave.txt]
        set key [lrange $run 0 1]
        if {[catch {
            measure::impulse [measure::sample [measure::read_wave $wave]] [measure::step_time] [lindex $run 2]
        } imp]} {
            puts stderr "lattice: run [lindex $run 0] [lindex $run 1] can't be measured: $imp"
            set failed 1
            continue
        }
        dict set offsets $key [list [dict get $imp bp_base] [dict get $imp notch_base]]
        if {[catch {measure::response [dict get $imp bp] [dict get $imp notch]} r options]} {
            if {[dict get $options -errorcode] eq {MEASURE INVALID}} {
                dict set results $key [list invalid $r]
                continue
            }
            puts stderr "lattice: run [lindex $run 0] [lindex $run 1] can't be measured: $r"
            set failed 1
            continue
        }
        dict set results $key [list valid $r]
    }
    if {$failed} { exit 1 }
    foreach line [figures $results $offsets] { puts $line }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::lattice::main
}
