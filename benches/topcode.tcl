# benlat top-code bench: the codes where the inner loop's DC gain is largest, one whole-core
# run each, a settled stretch with zero input and then one input sample.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib runner.tcl]

namespace eval ::topcode {
    # (beta code, alpha code, input sample in V, figure group, and clr's release in clocks
    # where it is not measure::clear): the lattice bench's 100 mV at the top codes, and code
    # -63 at its largest input for a swing of vref +- 0.8 V. Each group prints its own
    # figures: top as swing_v and f0_err_pct, m63 as m63_swing_v and m63_f0_err_pct.
    # Code -63 releases clr at 12 clocks. While clr holds Q, the outer section rings down
    # from the power-up by alpha*beta = -0.74 a clock, and at code -63 the lattice's two
    # poles sit close together near z = -0.86, so its zero-input response carries V's state
    # at the release into G and Q some five times larger: released at 3 clocks, q rose to
    # 0.56 V at tt and the run stopped on its time step.
    # Code +63, where the offsets are multiplied the most, at every corner and mismatch
    # sample in CI; the other codes with "codes" as the argument (make topcode-codes).
    variable runs {{63 12 0.1 top}}
    variable codes {{56 12 0.1 top} {61 12 0.1 top} {-63 12 0.006 m63 12}}
    variable sampled {{63 12 0.1 top}}
    # Clocks from the start of the run to the step's sample. The loop rings from clr's state
    # to its offset state (S about 190 mV from vref at code +63, tt), and the ringing falls
    # by 0.866 a clock. At code +63 (tt, schematic, 146-clock run) the notch output came
    # within 0.1 mV of its final level 42 clocks after clr and stayed within 10 uV of it from
    # 52 clocks on; an earlier Q whose offset state lay far further off needed 77.
    variable settle 64
    # Samples read after the step. At alpha 12 the response falls as 0.866^n, to 1e-4 of
    # itself in 64 samples; the exact biquad cut there keeps the centres of these codes
    # within 0.06% (+61: +0.055%, +63: -0.052%), where 48 samples leave +0.30% at +61.
    variable length 64
    # The swing is read from this many clocks after clr's release to the end of the run. The
    # power-up from rest leaves S up to 0.77 V from vref as clr is released (schematic, tt,
    # code +63), and that residue falls by 0.866 a clock; the zero-input stretch and the
    # response follow.
    variable quiet 20
    # OTA outputs (wave column, stage) and the phase at whose end each is valid: 1 for
    # phi1, 2 for phi2, 3 for phi1 of the next sample.
    variable outputs {{dout D} 1 {iout I} 1 {gout G} 1 {qout Q} 1 {sout S} 2 {vout V} 2
        {vband BP} 2 {vnotch N} 3}
}

proc ::topcode::name {beta alpha} {
    return [format "run_%s_%d" [string map {- m} $beta] $alpha]
}

# The body benches/topcode.sp holds the core, its sources and loads, the input sample of
# amp at tstep, .tran to tstop, and writes wave.txt with the phases, vin, vref and every
# OTA output.
proc ::topcode::deck {beta alpha amp header netlist root corner {clear {}}} {
    variable length
    return [join [list \
        "* benlat top code $beta, alpha code $alpha, input sample $amp V, corner $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [runner::bits $beta $alpha] \
        ".param amp=$amp" \
        ".param tmax=[lindex $::runner::steps 0]" \
        {*}[timing $clear] \
        ".include \"[file join $root benches topcode.sp]\"" \
        ".end"] \n]\n
}

# The step's time (mid phi2 before sample settle - 1) and the deck's timing parameters.
proc ::topcode::step_time {} {
    variable settle
    return [expr {($settle - 0.25) * $measure::period}]
}

proc ::topcode::timing {{clear {}}} {
    if {$clear eq {}} { set clear $measure::clear }
    set period $measure::period
    return [list ".param tclear=[format %.10g [expr {$clear * $period}]]" \
        ".param tstep=[format %.10g [step_time]]" \
        ".param tstop=[format %.10g [stop_time]]"]
}

# The run's stop: the settling clocks, the samples read, the next p1 edge and a spare clock.
proc ::topcode::stop_time {} {
    variable settle
    variable length
    return [expr {($settle + $length + 2) * $measure::period}]
}

# Largest excursion of any OTA output from vref from quiet clocks after clr's release (at
# clear clocks) to the end, in V, and its stage.
proc ::topcode::swing {wave {clear {}}} {
    variable outputs
    variable quiet
    if {$clear eq {}} { set clear $measure::clear }
    set from [expr {($clear + $quiet) * $measure::period}]
    set times [dict get $wave time]
    set vref [dict get $wave vref]
    set worst 0.0
    set where {}
    foreach {output phase} $outputs {
        lassign $output column stage
        foreach t $times v [dict get $wave $column] r $vref {
            if {$t < $from} continue
            if {abs($v - $r) > $worst} { set worst [expr {abs($v - $r)}]; set where $stage }
        }
    }
    if {$where eq {}} { measure::fail FILE "no time point $quiet clocks after clr's release" }
    return [list $worst $where]
}

# Each OTA output less vref at the end of its valid phase, averaged over the baseline
# samples before the step: the zero-input levels, in V.
proc ::topcode::levels {wave tstep} {
    variable outputs
    set t [dict get $wave time]
    set f1 [measure::falling_edges $t [dict get $wave p1]]
    set f2 [measure::falling_edges $t [dict get $wave p2]]
    set k0 [expr {[lsearch -sorted -real -bisect $f1 $tstep] + 1}]
    set first [expr {$k0 - $measure::baseline}]
    if {$first < 0} { measure::fail BENCH "fewer than $measure::baseline samples before the step" }
    set out [dict create]
    foreach {output phase} $outputs {
        lassign $output name stage
        set sum 0.0
        for {set k $first} {$k < $k0} {incr k} {
            set e1 [lindex $f1 $k]
            switch $phase {
                1 { set at $e1 }
                2 {
                    set j [lsearch -sorted -real -bisect $f2 $e1]
                    set at [lindex $f2 [expr {$j + 1}]]
                }
                3 { set at [lindex $f1 [expr {$k + 1}]] }
            }
            if {$at eq {}} { measure::fail FILE "no phase edge after $e1 s" }
            set at [expr {$at - $measure::guard}]
            set sum [expr {$sum + [measure::value_at $t [dict get $wave $name] $at] \
                               - [measure::value_at $t [dict get $wave vref] $at]}]
        }
        dict set out $stage [expr {$sum / $measure::baseline}]
    }
    return $out
}

# Figures of one run: a dict with swing, its output, levels and either response or invalid.
proc ::topcode::measure_run {path amp {clear {}}} {
    variable outputs
    variable length
    set columns {p1 p2 vin vref}
    foreach {output phase} $outputs { lappend columns [lindex $output 0] }
    set wave [measure::read_wave $path [lsort -unique $columns]]
    lassign [swing $wave $clear] worst where
    set tstep [step_time]
    set r [dict create swing $worst at $where levels [levels $wave $tstep]]
    set imp [measure::impulse [measure::sample $wave] $tstep $length $amp]
    if {[catch {measure::response [dict get $imp bp] [dict get $imp notch]} response options]} {
        if {[dict get $options -errorcode] ne {MEASURE INVALID}} {
            return -options $options $response
        }
        dict set r invalid $response
    } else {
        dict set r response $response
    }
    return $r
}

# Figure and note lines from the runs and a dict "beta alpha" -> measure_run result, or
# {failed LINE} for a run that did not finish. A group's figure is nan when one of its
# runs failed or did not count.
proc ::topcode::figures {runs results} {
    set groups {}
    foreach run $runs {
        set group [lindex $run 3]
        if {$group ni $groups} { lappend groups $group }
    }
    set lines {}
    set notes {}
    foreach group $groups {
        set prefix [expr {$group eq "top" ? "" : "${group}_"}]
        set worst 0.0
        set err {}
        set void 0
        set lost 0
        foreach run $runs {
            lassign $run beta alpha amp g
            if {$g ne $group} continue
            set r [dict get $results [list $beta $alpha]]
            if {[dict exists $r failed]} {
                lappend notes "note: code $beta alpha $alpha has no figures: [dict get $r failed]"
                set lost 1
                continue
            }
            set worst [expr {max($worst, [dict get $r swing])}]
            lappend notes [format "note: code %d alpha %d: largest excursion %.3f V at %s" \
                $beta $alpha [dict get $r swing] [dict get $r at]]
            set levels {}
            dict for {name v} [dict get $r levels] { lappend levels [format "%s %+.1f" $name [expr {$v * 1e3}]] }
            lappend notes "note: code $beta alpha $alpha: zero-input levels from vref (mV): [join $levels {, }]"
            if {[dict exists $r invalid]} {
                lappend notes "note: code $beta alpha $alpha does not count: [dict get $r invalid]"
                set void 1
                continue
            }
            set w [measure::ideal_w0 [expr {$beta / 64.0}]]
            set e [expr {([dict get [dict get $r response] f0] - $w) / $w * 100.0}]
            lappend notes [format "note: code %d alpha %d: centre error %+.4f%%" $beta $alpha $e]
            if {$err eq {} || abs($e) > abs($err)} { set err $e }
        }
        if {$lost} {
            lappend lines "${prefix}swing_v = nan"
        } else {
            lappend lines [format "${prefix}swing_v = %.4f" $worst]
        }
        if {$lost || $void || $err eq {}} {
            lappend lines "${prefix}f0_err_pct = nan"
        } else {
            lappend lines [format "${prefix}f0_err_pct = %.4f" $err]
        }
    }
    return [concat $lines $notes]
}

proc ::topcode::main {{which {}}} {
    variable runs
    variable codes
    variable sampled
    global root
    lassign [runner::settings] header netlist top corner command
    if {$which eq "codes"} {
        set runs $codes
    } elseif {$which ne {}} {
        puts stderr "topcode: no set of runs '$which'; give codes or nothing"
        exit 1
    }
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne {}} { set runs $sampled }
    set decks {}
    set dirs {}
    foreach run $runs {
        lassign $run beta alpha amp group clear
        set dir [file join $top [name $beta $alpha]]
        lappend decks "$beta $alpha" $dir [deck $beta $alpha $amp $header $netlist $root $corner $clear]
        lappend dirs $dir
        dict set clocks "$beta $alpha" [runner::clocks [stop_time] $measure::period]
    }
    # A run that did not finish leaves its group's figures nan, and the others stand.
    set result [runner::run_decks topcode $decks $netlist $command $clocks]
    if {[llength [dict get $result decks]]} {
        foreach line [dict get $result decks] { puts stderr $line }
        exit 1
    }
    set failed 0
    set results [dict create]
    foreach run $runs dir $dirs {
        lassign $run beta alpha amp group clear
        set label "$beta $alpha"
        if {[dict exists $result runs $label]} {
            puts stderr [dict get $result runs $label]
            dict set results [list $beta $alpha] [dict create failed [dict get $result runs $label]]
            continue
        }
        if {[catch {measure_run [file join $dir wave.txt] $amp $clear} r]} {
            puts stderr "topcode: run $beta $alpha can't be measured: $r"
            set failed 1
            continue
        }
        dict set results [list $beta $alpha] $r
    }
    if {$failed} { exit 1 }
    foreach line [figures $runs $results] { puts $line }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::topcode::main [lindex $::argv 0]
}
