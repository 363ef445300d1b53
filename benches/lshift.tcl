# benlat level-shifter bench: the clock generator from a bench clock, the down-shifters, the
# code register's gate netlist and the up-shifters, each enable loaded as in the core. Codes
# are loaded both ways, every enable is read, and each enable's change is timed against the
# phase lines: a beta enable must change after p1 has fallen and before p2 rises, an alpha
# enable after p2 has fallen and before p1 rises. One run a supply pair.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib runner.tcl]

namespace eval ::lshift {
    # Bench clock: rises at rise + k period, 5 ns edges, high for half the period; phi1
    # while it is high.
    variable period 1e-6
    variable rise 100e-9
    # Inputs change at mid phi1, far from both loading edges (p1 falls about 5.5 ns after
    # the clock falls, p2 about 5.5 ns after it rises).
    variable change 350e-9
    # One row a clock from clock 0: rst_n ld bin ain. The register loads at the p1 and p2
    # falls that see ld high once clr has fallen; clr rises with rst_n low and falls at the
    # second p2 fall after rst_n rises. Rows with ld low hold the codes against new inputs.
    variable schedule {
        {0 0 0 0}
        {1 0 0 0}
        {1 0 0 0}
        {1 1 -1 15}
        {1 0 0 0}
        {1 1 0 0}
        {1 1 -64 5}
        {1 1 63 10}
        {0 0 0 0}
        {0 1 42 9}
        {1 1 42 9}
        {1 1 42 9}
        {1 1 42 9}
        {1 0 0 0}
    }
    # Levels are read at mid phi1 (just before the inputs change) and mid phi2.
    variable reads {340e-9 850e-9}
    # Enables and the phase of each: beta enables change in the gap after phi1, alpha
    # enables and clr's fall in the gap after phi2; clr's rise follows rst_n at once and
    # is read, not timed, like every change inside a reset.
    variable beta {b6 b5 b4 b3 b2 b1 b0}
    variable alpha {a3 a2 a1 a0}
    # A read is wrong further than this share of vdd from its rail; a change starts when
    # an enable leaves this band of its old rail and ends when it enters that of its new
    # one; a phase line is off below it.
    variable band 0.1
    # Supply pairs (vdd vddd) a corner: its own, and at slow_cold also vdd 3.6 V with its
    # vddd, the weakest pull-down against the strongest cross-coupled load.
    variable extra {slow_cold {3.6}}
}

# Saturated beta code: the register takes -64 as -63.
proc ::lshift::saturate {code} {
    return [expr {$code == -64 ? -63 : $code}]
}

# 0/1 level of each enable for codes beta, alpha and clr: a dict name -> bit.
proc ::lshift::bits {beta alpha clr} {
    set u [expr {$beta & 0x7f}]
    set out [dict create clr $clr]
    for {set i 0} {$i <= 6} {incr i} { dict set out b$i [expr {($u >> $i) & 1}] }
    for {set i 0} {$i <= 3} {incr i} { dict set out a$i [expr {($alpha >> $i) & 1}] }
    return $out
}

# Input row in force at time t, and the time of the next change after t.
proc ::lshift::row_at {t} {
    variable schedule
    variable period
    variable change
    set k [expr {int(floor(($t - $change) / $period + 1e-9))}]
    if {$k < 0} { return [lindex $schedule 0] }
    if {$k >= [llength $schedule]} { set k [expr {[llength $schedule] - 1}] }
    return [lindex $schedule $k]
}

# Reset intervals of the schedule: {from to} pairs where rst_n is low.
proc ::lshift::resets {} {
    variable schedule
    variable period
    variable change
    set out {}
    set from {}
    set k 0
    foreach row $schedule {
        set t [expr {$k == 0 ? 0.0 : $k * $period + $change}]
        if {[lindex $row 0] == 0 && $from eq {}} { set from $t }
        if {[lindex $row 0] == 1 && $from ne {}} { lappend out [list $from $t]; set from {} }
        incr k
    }
    if {$from ne {}} { lappend out [list $from 1e9] }
    return $out
}

# The register's rules: state {beta alpha clr count} after an event of kind p1 or p2 (a
# phase line's fall) or in (an input change) with the input row in force. rst_n low clears
# both codes and raises clr at once; clr falls at the second p2 fall after rst_n rises
# (count holds the p2 falls seen since); codes load at the falls that see ld high once clr
# has fallen.
proc ::lshift::register {state kind row} {
    lassign $state beta alpha clr count
    lassign $row rst ld bin ain
    if {!$rst} { return [list 0 0 1 0] }
    switch $kind {
        p1 { if {!$clr && $ld} { set beta [saturate $bin] } }
        p2 {
            if {$clr} {
                incr count
                if {$count >= 2} { set clr 0 }
            } elseif {$ld} {
                set alpha $ain
            }
        }
    }
    return [list $beta $alpha $clr $count]
}

# Expected enable levels at the read times: a list of {t dict} from the register's rules
# and the phase lines' falling edges f1 and f2 as the run made them.
proc ::lshift::expected {f1 f2 times} {
    variable schedule
    variable period
    variable change
    set events {}
    foreach t $f1 { lappend events [list $t p1] }
    foreach t $f2 { lappend events [list $t p2] }
    for {set k 1} {$k < [llength $schedule]} {incr k} {
        lappend events [list [expr {$k * $period + $change}] in]
    }
    foreach t $times { lappend events [list $t read] }
    set state {0 0 1 0}
    set out {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event t kind
        if {$kind eq "read"} {
            lassign $state beta alpha clr
            lappend out [list $t [bits $beta $alpha $clr]]
        } else {
            set state [register $state $kind [row_at $t]]
        }
    }
    return $out
}

# Times at which a waveform crosses level in direction dir (rise or fall), interpolated.
proc ::lshift::crossings {times values level dir} {
    set out {}
    set n [llength $values]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($dir eq "rise" && $v0 < $level && $v1 >= $level) || ($dir eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend out [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $out
}

# Changes of an enable: a list of {mid start end dir}, mid its crossing of vdd/2, start the
# last time before it within the band of the old rail, end the first time after it within
# that of the new rail (the end of the run if it never gets there).
proc ::lshift::changes {times values vdd} {
    variable band
    set lo [expr {$band * $vdd}]
    set hi [expr {(1.0 - $band) * $vdd}]
    set out {}
    foreach dir {rise fall} {
        foreach mid [crossings $times $values [expr {$vdd / 2.0}] $dir] {
            set i [lsearch -sorted -real -bisect $times $mid]
            set start [lindex $times 0]
            for {set j $i} {$j >= 0} {incr j -1} {
                set v [lindex $values $j]
                if {($dir eq "rise" && $v <= $lo) || ($dir eq "fall" && $v >= $hi)} {
                    set start [lindex $times $j]
                    break
                }
            }
            set end [lindex $times end]
            for {set j [expr {$i + 1}]} {$j < [llength $times]} {incr j} {
                set v [lindex $values $j]
                if {($dir eq "rise" && $v >= $hi) || ($dir eq "fall" && $v <= $lo)} {
                    set end [lindex $times $j]
                    break
                }
            }
            lappend out [list $mid $start $end $dir]
        }
    }
    return [lsort -real -index 0 $out]
}

# Timing of each change of an enable against its window: the window opens at the last fall
# of line `open` (below the band) before the change's mid point and closes at the next rise
# of line `close` (above the band) after that. Returns a list of {mid after margin delay}:
# after = start - opening edge, margin = closing edge - end, delay = mid - the opening
# line's crossing of vdd/2; each empty where there is no such edge.
proc ::lshift::window {change opens closes halves} {
    lassign $change mid start end
    set k [lsearch -sorted -real -bisect $opens $mid]
    if {$k < 0} { return [list $mid {} {} {}] }
    set t_open [lindex $opens $k]
    set j [lsearch -sorted -real -bisect $closes $t_open]
    set t_close [lindex $closes [expr {$j + 1}]]
    set h [lsearch -sorted -real -bisect $halves $mid]
    set delay [expr {$h < 0 ? {} : $mid - [lindex $halves $h]}]
    set margin [expr {$t_close eq {} ? {} : $t_close - $end}]
    return [list $mid [expr {$start - $t_open}] $margin $delay]
}

# Figures of one run's waveform: a dict with errors (wrong reads and unexpected changes),
# after, margin and delay (the worst over the timed changes, in s), timed (their count),
# and lines (notes on what went wrong).
proc ::lshift::measure_run {path vdd} {
    variable beta
    variable alpha
    variable band
    variable reads
    variable period
    variable schedule
    set names [concat $beta $alpha clr]
    set wave [measure::read_wave $path [concat p1 p2 $names]]
    set t [dict get $wave time]
    set p1 [dict get $wave p1]
    set p2 [dict get $wave p2]
    set f1 [measure::falling_edges $t $p1]
    set f2 [measure::falling_edges $t $p2]
    set clocks [llength $schedule]
    if {[llength $f1] < $clocks - 1 || [llength $f2] < $clocks - 1} {
        measure::fail BENCH "p1 falls [llength $f1] times and p2 [llength $f2] times, not $clocks"
    }
    set lo [expr {$band * $vdd}]
    set hi [expr {(1.0 - $band) * $vdd}]
    # opening and closing edges at the band, and the phase lines' half-supply falls
    set open1 [crossings $t $p1 $lo fall]
    set open2 [crossings $t $p2 $lo fall]
    set close1 [crossings $t $p1 $lo rise]
    set close2 [crossings $t $p2 $lo rise]
    set half1 [crossings $t $p1 [expr {$vdd / 2.0}] fall]
    set half2 [crossings $t $p2 [expr {$vdd / 2.0}] fall]
    # reads from clock 1, once the supplies and the clock generator have started
    set times {}
    for {set k 1} {$k < $clocks} {incr k} {
        foreach r $reads { lappend times [expr {$k * $period + $r}] }
    }
    set want [expected $f1 $f2 $times]
    set errors 0
    set lines {}
    foreach read $want {
        lassign $read at bits
        foreach name $names {
            set v [measure::value_at $t [dict get $wave $name] $at]
            set rail [expr {[dict get $bits $name] ? $vdd : 0.0}]
            if {abs($v - $rail) > $band * $vdd} {
                incr errors
                lappend lines [format "%s reads %.3f V at %.4g s, not %g V" $name $v $at $rail]
            }
        }
    }
    # changes: as many as the reads expect, each timed against its window unless it falls
    # in a reset
    set resets [resets]
    set after {}
    set margin {}
    set delay {}
    set timed 0
    foreach name $names {
        set seen [changes $t [dict get $wave $name] $vdd]
        set count 0
        set last {}
        foreach read $want {
            set bit [dict get [lindex $read 1] $name]
            if {$last ne {} && $bit != $last} { incr count }
            set last $bit
        }
        set from [lindex $times 0]
        set counted 0
        foreach c $seen { if {[lindex $c 0] > $from} { incr counted } }
        if {$counted != $count} {
            incr errors [expr {abs($counted - $count)}]
            lappend lines "$name changes $counted times after [format %.4g $from] s, not $count"
        }
        foreach change $seen {
            set mid [lindex $change 0]
            if {$mid <= $from} continue
            set in_reset 0
            foreach r $resets {
                if {$mid >= [lindex $r 0] && $mid < [lindex $r 1]} { set in_reset 1 }
            }
            if {$in_reset} continue
            if {$name in $beta} {
                lassign [window $change $open1 $close2 $half1] - a m d
                set edges "after p1, before p2"
            } else {
                lassign [window $change $open2 $close1 $half2] - a m d
                set edges "after p2, before p1"
            }
            incr timed
            if {$a eq {} || $m eq {}} {
                incr errors
                lappend lines [format "%s changes at %.4g s with no window %s" $name $mid $edges]
                continue
            }
            if {$a < 0 || $m < 0} {
                lappend lines [format "%s changes at %.4g s outside its window (%s): %.3f ns after the opening edge, %.3f ns before the closing one" \
                    $name $mid $edges [expr {$a * 1e9}] [expr {$m * 1e9}]]
            }
            if {$after eq {} || $a < $after} { set after $a }
            if {$margin eq {} || $m < $margin} { set margin $m }
            if {$d ne {} && ($delay eq {} || $d > $delay)} { set delay $d }
        }
    }
    return [dict create errors $errors after $after margin $margin delay $delay timed $timed lines $lines]
}

# Figure lines from a list of {label result}: errors summed, the timing worst over the runs.
# A run without timed changes, or whose timing is missing, leaves its figures nan.
proc ::lshift::figures {results} {
    set errors 0
    set after {}
    set margin {}
    set delay {}
    set void 0
    set notes {}
    foreach {label r} $results {
        incr errors [dict get $r errors]
        foreach line [dict get $r lines] { lappend notes "note: $label: $line" }
        if {[dict get $r timed] == 0 || [dict get $r margin] eq {} || [dict get $r delay] eq {}} {
            set void 1
            lappend notes "note: $label: no enable change was timed"
            continue
        }
        lappend notes [format "note: %s: %d changes timed; least %.3f ns after the opening edge, least %.3f ns before the closing edge, largest delay %.3f ns" \
            $label [dict get $r timed] [expr {[dict get $r after] * 1e9}] [expr {[dict get $r margin] * 1e9}] [expr {[dict get $r delay] * 1e9}]]
        foreach {name v} [list after [dict get $r after] margin [dict get $r margin]] {
            if {[set $name] eq {} || $v < [set $name]} { set $name $v }
        }
        if {$delay eq {} || [dict get $r delay] > $delay} { set delay [dict get $r delay] }
    }
    set lines [list "errors = $errors"]
    foreach {figure value} [list after_ns $after margin_ns $margin delay_ns $delay] {
        if {$void || $value eq {}} {
            lappend lines "$figure = nan"
        } else {
            lappend lines [format "%s = %.4f" $figure [expr {$value * 1e9}]]
        }
    }
    return [concat $lines $notes]
}

# PWL source text for input column `column` of the schedule (0 rst_n, 1 ld, 2 bin bit i,
# 3 ain bit i), vddd levels, 1 ns edges at the change times.
proc ::lshift::pwl {column {bit {}}} {
    variable schedule
    variable period
    variable change
    set points {}
    set last {}
    set k 0
    foreach row $schedule {
        set value [lindex $row $column]
        if {$bit ne {}} {
            set value [expr {(($value & 0x7f) >> $bit) & 1}]
        }
        set level [expr {$value ? {vddl} : 0}]
        if {$k == 0} {
            lappend points 0 "{$level}"
        } elseif {$value != $last} {
            set t [expr {$k * $period + $change}]
            lappend points [format %.10g $t] "{$lastlevel}" [format %.10g [expr {$t + 1e-9}]] "{$level}"
        }
        set last $value
        set lastlevel $level
        incr k
    }
    return "PWL([join $points { }])"
}

# The run's stop: a clock for each row of the schedule and 200 ns after the last.
proc ::lshift::stop_time {} {
    variable schedule
    variable period
    return [expr {[llength $schedule] * $period + 0.2e-6}]
}

# The deck of one supply pair.
proc ::lshift::deck {vdd vddd header netlist corner} {
    variable period
    variable rise
    set stop [stop_time]
    set lines [list \
        "* benlat level shifters, corner $corner, vdd $vdd V, vddd $vddd V" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".param vdda=$vdd vddl=$vddd" \
        ".param tmax=[lindex $::runner::steps 0]" \
        "" \
        "* supplies and mid-rail, ramped from zero: the latches of the clock generator, the" \
        "* register and the shifters have no single operating point. Over the start-up" \
        "* bench's 1 us the bias starts during the ramp; after a 50 ns ramp the tt run" \
        "* stopped twice on its time step at the bias's pbias." \
        "Vdd vdd 0 PWL(0 0 1u {vdda})" \
        "Vddd vddd 0 PWL(0 0 1u {vddl})" \
        "Vref vrefs 0 PWL(0 0 1u {vdda/2})" \
        "Rref vrefs vref 100" \
        "" \
        "* bench clock, 1 MHz, 5 ns edges, 1 kOhm source" \
        "Vclk clks 0 PULSE(0 {vdda} [format %.10g $rise] 5n 5n 495n [format %.10g $period])" \
        "Rclk clks clk 1k" \
        "Xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2r p2rb pbias vdd 0 bl_clkgen" \
        "Xbias nbias pbias ncas pcas vdd 0 bl_bias" \
        "" \
        "* phase line loads as in the clock bench, about 1 pF a line" \
        ".subckt lshift_clockload t c vdd vss vref" \
        {*}[lmap k {1 2 3 4 5 6 7 8} {format "x%d vref vref t c vdd vss bl_tg" $k}] \
        "xn vref t vref vss sg13_hv_nmos w=880u l=0.45u ng=88 as=170.2p ad=167.2p ps=934.04u pd=913.44u" \
        "xp vref c vref vdd sg13_hv_pmos w=1000u l=0.4u ng=100 as=193p ad=190p ps=1058.6u pd=1038u" \
        ".ends lshift_clockload" \
        "Xl1 p1 p1b vdd 0 vref lshift_clockload" \
        "Xl1e p1e p1eb vdd 0 vref lshift_clockload" \
        "Xl2 p2 p2b vdd 0 vref lshift_clockload" \
        "Xl2e p2e p2eb vdd 0 vref lshift_clockload" \
        "Xtopn vref p2r vref 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u" \
        "Xtopp vref p2rb vref vdd sg13_hv_pmos w=3.4u l=0.4u as=1.156p ad=1.156p ps=7.48u pd=7.48u" \
        "" \
        "* register inputs at vddd, 1 ns edges at mid phi1" \
        "Vrst rst_n 0 [pwl 0]" \
        "Vld ld 0 [pwl 1]" \
        {*}[lmap i {6 5 4 3 2 1 0} {format "Vbin%d bin%d 0 %s" $i $i [pwl 2 $i]}] \
        {*}[lmap i {3 2 1 0} {format "Vain%d ain%d 0 %s" $i $i [pwl 3 $i]}] \
        "" \
        "Xreg rst_n ld bin6 bin5 bin4 bin3 bin2 bin1 bin0 ain3 ain2 ain1 ain0 p1l p2l b6l b5l b4l b3l b2l b1l b0l a3l a2l a1l a0l clrl vddd 0 bl_coef" \
        "Xls b6l b5l b4l b3l b2l b1l b0l a3l a2l a1l a0l clrl p1 p2 b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 clr p1l p2l vdd vddd 0 bl_lshift" \
        "" \
        "* enable loads, the devices on each code input in the core, channels at vref:" \
        "* bl_beta's b0..b5 on an inverter, a gate's PMOS and an off switch; b6 and bl_alpha's" \
        "* bits on an inverter and a gate's NMOS; clr on Q's 2 um clear switch" \
        ".subckt lshift_load_p b vref vdd vss" \
        "xi b n vdd vss bl_inv" \
        "xon vref vref n b vdd vss bl_tg" \
        "xoff vref b vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
        ".ends lshift_load_p" \
        ".subckt lshift_load_n b vref vdd vss" \
        "xi b n vdd vss bl_inv" \
        "xon vref vref b n vdd vss bl_tg" \
        ".ends lshift_load_n" \
        "Xlb6 b6 vref vdd 0 lshift_load_n" \
        {*}[lmap i {5 4 3 2 1 0} {format "Xlb%d b%d vref vdd 0 lshift_load_p" $i $i}] \
        {*}[lmap i {3 2 1 0} {format "Xla%d a%d vref vdd 0 lshift_load_n" $i $i}] \
        "Xlclr vref clr vref 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u" \
        "" \
        ".tran {tmax} [format %.10g $stop] uic" \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save p1 p2 p1l p2l b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 clr" \
        "run" \
        "rusage all" \
        "wrdata wave.txt p1 p2 p1l p2l b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 clr" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# Supply pairs of a corner: {label vdd vddd}.
proc ::lshift::pairs {corner} {
    variable extra
    set vdd [runner::need SIGNOFF_VDD]
    set vddd [runner::need SIGNOFF_VDDD]
    set out [list [list [format "vdd%s_vddd%s" $vdd $vddd] $vdd $vddd]]
    if {[dict exists $extra $corner]} {
        foreach v [dict get $extra $corner] {
            lappend out [list [format "vdd%s_vddd%s" $v $vddd] $v $vddd]
        }
    }
    return $out
}

# Problems of a deck: a subcircuit defined twice with different bodies, or a cell that the
# bench needs missing. The netlist carries the kit's standard cells once for each cell that
# uses them; identical copies are harmless.
proc ::lshift::deck_problems {path} {
    set found [runner::deck_subckts $path]
    set problems {}
    dict for {name places} $found {
        set bodies [lsort -unique [lmap place $places {lindex $place 1}]]
        if {[llength $bodies] > 1} {
            lappend problems ".subckt $name is defined [llength $places] times, [llength $bodies] ways"
        }
    }
    foreach cell {bl_clkgen bl_bias bl_coef bl_lshift bl_tg bl_inv} {
        if {![dict exists $found $cell]} { lappend problems "no .subckt $cell" }
    }
    return $problems
}

proc ::lshift::main {} {
    lassign [runner::settings] header netlist top corner command
    set dirs {}
    set runs {}
    foreach pair [pairs $corner] {
        lassign $pair label vdd vddd
        set dir [file join $top $label]
        file mkdir $dir
        set chan [open [file join $dir deck.sp] w]
        puts -nonewline $chan [deck $vdd $vddd $header $netlist $corner]
        close $chan
        set found [deck_problems [file join $dir deck.sp]]
        if {[llength $found]} {
            puts stderr "lshift: [file join $dir deck.sp]: [join $found {; }]"
            exit 1
        }
        lappend dirs $dir
        lappend runs $label $dir $vdd
        dict set clocks $dir [runner::clocks [stop_time] $::lshift::period]
    }
    set problems [runner::simulate_all $dirs $command $clocks]
    set failed 0
    set results {}
    foreach {label dir vdd} $runs {
        set problem [dict get $problems $dir]
        if {$problem ne {}} {
            puts stderr "lshift: run $label failed: $problem; see [file join $dir ngspice.log]"
            set failed 1
            continue
        }
        if {[catch {measure_run [file join $dir wave.txt] $vdd} r]} {
            puts stderr "lshift: run $label can't be measured: $r"
            set failed 1
            continue
        }
        lappend results $label $r
    }
    if {$failed} { exit 1 }
    foreach line [figures $results] { puts $line }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::lshift::main
}
