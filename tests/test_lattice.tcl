# The lattice bench: its decks, its figures, and its parallel runs on a test stand-in.

test code_bits {
    foreach {beta alpha want} {
        -32 12 {1 1 0 0 0 0 0 1 1 0 0}
        0 12 {0 0 0 0 0 0 0 1 1 0 0}
        48 12 {0 1 1 0 0 0 0 1 1 0 0}
        0 8 {0 0 0 0 0 0 0 1 0 0 0}
        0 15 {0 0 0 0 0 0 0 1 1 1 1}
        -64 0 {1 0 0 0 0 0 0 0 0 0 0}
        63 1 {0 1 1 1 1 1 1 0 0 0 1}
        -1 3 {1 1 1 1 1 1 1 0 0 1 1}
    } {
        set line [::runner::bits $beta $alpha]
        set names {b6v b5v b4v b3v b2v b1v b0v a3v a2v a1v a0v}
        set expected {}
        foreach name $names bit $want { lappend expected "$name=[expr {$bit ? {{vdd}} : 0}]" }
        check {$line eq ".param [join $expected]"} "codes $beta $alpha: $line"
    }
    check_error {::runner::bits 64 0} {} {outside}
    check_error {::runner::bits 0 16} {} {outside}
}

test deck_text {
    set text [::lattice::deck -32 12 80 /h/header.spice /h/cells.spice /p tt]
    set lines [split [string trim $text] \n]
    check {[llength $lines] == 10} "deck has [llength $lines] lines"
    check {[string match {\* *} [lindex $lines 0]]} "title line: [lindex $lines 0]"
    check {[lindex $lines 1] eq {.include "/h/header.spice"}} "header: [lindex $lines 1]"
    check {[lindex $lines 2] eq {.include "/h/cells.spice"}} "netlist: [lindex $lines 2]"
    check {[lindex $lines 3] eq [::runner::bits -32 12]} "bits: [lindex $lines 3]"
    check {[lindex $lines 4] eq ".param tmax=10n"} "maximum step: [lindex $lines 4]"
    check {[lindex $lines 5] eq ".param tclear=3e-06"} "clr: [lindex $lines 5]"
    check {[lindex $lines 6] eq ".param tstep=3.975e-05"} "step: [lindex $lines 6]"
    check {[lindex $lines 7] eq ".param tstop=0.000122"} "stop: [lindex $lines 7]"
    check {[lindex $lines 8] eq {.include "/p/benches/impulse.sp"}} "body: [lindex $lines 8]"
    check {[lindex $lines 9] eq ".end"} "end: [lindex $lines 9]"
    # 40 samples before the step (0..39), the step in sample 40's phi1.
    check_close [measure::step_time] 39.75e-6 1e-18 "step time"
    # A run of 48 samples stops 32 us earlier.
    set short [split [string trim [::lattice::deck 0 8 48 /h/header.spice /h/cells.spice /p tt]] \n]
    check {[lindex $short 7] eq ".param tstop=9e-05"} "stop of 48 samples: [lindex $short 7]"
}

# The carrier's window and stop follow the settle count and the window length.
test carrier_params {
    set lines [measure::carrier_params]
    check {[lindex $lines 0] eq ".param tclear=3e-06"} "clr: [lindex $lines 0]"
    check {[lindex $lines 1] eq ".param tload=5.1e-06"} "ld: [lindex $lines 1]"
    check {[lindex $lines 2] eq ".param twin=4e-05 twend=0.000104"} "window: [lindex $lines 2]"
    check {[lindex $lines 3] eq ".param tstop=0.000106"} "stop: [lindex $lines 3]"
}

test log_errors {
    check {[llength [::runner::log_errors "Circuit: x\nNote: fine\ntran done\n"]] == 0} "clean log"
    foreach bad {"Error: unknown model" "doAnalyses: TRAN:  Timestep too small; time = 1e-06" "ERROR: x" "simulation(s) aborted" "Error on line 3 :"} {
        check {[llength [::runner::log_errors "ok\n$bad\n"]] == 1} "not caught: $bad"
    }
}

proc fake_response {f0 wb {depth 60.0} {gain 1.0}} {
    return [list valid [dict create f0 $f0 wb $wb gain $gain depth_db $depth]]
}
proc figure_values {lines name} {
    set out {}
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> v]} { lappend out $v }
    }
    return $out
}

# bw_spread is (max - min)/mean of the three, in either order of the values.
test bw_spread_either_order {
    set pi [expr {acos(-1.0)}]
    foreach order {{0.70 0.72 0.74} {0.74 0.72 0.70} {0.72 0.74 0.70}} {
        set results [dict create]
        foreach key {{-32 12} {0 12} {48 12}} wb $order beta {-0.5 0.0 0.75} {
            dict set results $key [fake_response [expr {acos($beta)}] $wb]
        }
        dict set results {0 8} [fake_response [expr {$pi / 2}] 0.9]
        dict set results {0 15} [fake_response [expr {$pi / 2 * 1.004}] 0.06]
        set lines [::lattice::figures $results]
        check_close [figure_values $lines bw_spread_pct] [expr {0.04 / 0.72 * 100}] 1e-4 "spread of $order"
        check_close [figure_values $lines f0_shift_pct] 0.4 1e-4 "centre shift"
        check {[llength [figure_values $lines f0_err_pct]] == 3} "three f0 lines"
        foreach v [figure_values $lines f0_err_pct] { check_close $v 0.0 1e-4 "f0 error" }
        set wbs [figure_values $lines bw_err_pct]
        foreach v $wbs wb $order {
            check_close $v [expr {($wb - [measure::ideal_wb 0.75]) / [measure::ideal_wb 0.75] * 100}] 1e-4 "bw error"
        }
        check_close [figure_values $lines notch_db] 60.0 1e-4 "notch"
    }
}

# An invalid run prints its figures as nan, after every valid one, with its reason.
test invalid_run_prints_nan {
    set results [dict create]
    foreach key {{-32 12} {0 12} {0 8} {0 15}} beta {-0.5 0.0 0.0 0.0} {
        dict set results $key [fake_response [expr {acos($beta)}] [measure::ideal_wb 0.75]]
    }
    dict set results {48 12} {invalid {notch gain at DC is zero}}
    set lines [::lattice::figures $results]
    set first_nan [lsearch -regexp $lines {= nan$}]
    check {$first_nan > 0} "no nan line"
    foreach line [lrange $lines $first_nan end] {
        check {[regexp {= nan$|^note: } $line]} "valid figure after a nan: $line"
    }
    check {[figure_values $lines f0_err_pct] eq {0.0000 0.0000 nan}} "f0 lines: [figure_values $lines f0_err_pct]"
    check {[figure_values $lines bw_spread_pct] eq {nan}} "spread with a void run"
    check {[figure_values $lines notch_db] ne {nan}} "notch of another run"
    check {[lsearch -regexp $lines {^note: run beta code 48 alpha code 12 does not count: notch gain}] >= 0} "reason: $lines"
}

# The offsets are beta 0's at alpha 12, vband's and vnotch's each in its own line, in mV;
# without that run's baselines they print nan, and an invalid response keeps them.
test offsets_of_beta_0 {
    set results [dict create]
    foreach key {{-32 12} {0 12} {48 12} {0 8} {0 15}} beta {-0.5 0.0 0.75 0.0 0.0} {
        dict set results $key [fake_response [expr {acos($beta)}] [measure::ideal_wb 0.75]]
    }
    set offsets [dict create {-32 12} {0.009 0.008} {0 12} {0.0021 -0.0013} {48 12} {-0.007 0.006}]
    set lines [::lattice::figures $results $offsets]
    check {[figure_values $lines vband_offset_mv] eq {2.100}} "vband: $lines"
    check {[figure_values $lines vnotch_offset_mv] eq {-1.300}} "vnotch: $lines"
    set lines [::lattice::figures $results [dict create {0 12} {-0.0013 0.0021}]]
    check {[figure_values $lines vband_offset_mv] eq {-1.300}} "vband, other order: $lines"
    check {[figure_values $lines vnotch_offset_mv] eq {2.100}} "vnotch, other order: $lines"
    set lines [::lattice::figures $results [dict remove $offsets {0 12}]]
    check {[figure_values $lines vband_offset_mv] eq {nan} && [figure_values $lines vnotch_offset_mv] eq {nan}} "without the run: $lines"
    dict set results {0 12} {invalid {notch gain at DC is zero}}
    set lines [::lattice::figures $results $offsets]
    check {[figure_values $lines vband_offset_mv] eq {2.100}} "with an invalid response: $lines"
}

# Run the bench as signoff does; returns {exit-code output}.
# Runs take their simulator slots from a folder of the test's own, eight of them unless
# slots says otherwise.
proc run_lattice {name {fail {}} {cases {}} {slots 8}} {
    global root
    if {$cases eq {}} { set cases [full_cases] }
    set dir [scratch $name]
    file mkdir $dir/slots
    ::cases::write $dir/header.spice "* header\n"
    ::cases::write $dir/cells.spice "* cells\n.subckt bl_beta v q g\nC0 v q 1f\n.ends bl_beta\n"
    set env [list SIGNOFF_HEADER $dir/header.spice SIGNOFF_NETLIST $dir/cells.spice SIGNOFF_DIR $dir \
                 SIGNOFF_VDD 3.3 SIGNOFF_CORNER tt \
                 BENLAT_NGSPICE [list [info nameofexecutable] [file join $root tests cases fake_ngspice.tcl]] \
                 BENLAT_FAKE_CASES $cases BENLAT_FAKE_FAIL $fail \
                 BENLAT_SLOT_DIR $dir/slots BENLAT_SLOTS $slots]
    set code [with_env $env {exec [info nameofexecutable] [file join $root benches lattice.tcl] 2>@1} out options]
    if {$code} {
        set why [dict get $options -errorcode]
        set code [expr {[lindex $why 0] eq "CHILDSTATUS" ? [lindex $why 2] : -1}]
    }
    return [list $code $out $dir]
}

test lattice_runs_in_parallel {
    lassign [run_lattice good] code out dir
    check {$code == 0} "exit $code: $out"
    # Each stand-in run waits 0.5 s between its start and end lines: all five start
    # before the first one ends.
    set starts {}
    set ends {}
    foreach run {run_m32_12 run_0_12 run_48_12 run_0_8 run_0_15} {
        check {[file exists $dir/$run/deck.sp] && [file exists $dir/$run/wave.txt]} "run folder $run"
        set chan [open $dir/$run/ngspice.log r]
        set log [read $chan]
        close $chan
        check {[regexp {start (\d+)\s.*end (\d+)} $log -> a b]} "log of $run: $log"
        lappend starts $a
        lappend ends $b
    }
    check {[tcl::mathfunc::max {*}$starts] < [tcl::mathfunc::min {*}$ends]} "runs not in parallel: starts $starts, ends $ends"
    set lines [split [string trim $out] \n]
    set names {}
    foreach line $lines { lappend names [lindex $line 0] }
    check {$names eq {f0_err_pct f0_err_pct f0_err_pct bw_err_pct bw_err_pct bw_err_pct bp_gain_db bp_gain_db bp_gain_db bw_spread_pct f0_shift_pct notch_db vband_offset_mv vnotch_offset_mv}} "figure lines: $names"
    # the cases hold vband 2 mV and vnotch -1 mV from vref before the step
    check_close [figure_values $lines vband_offset_mv] [expr {$::cases::bp_offset * 1e3}] 1e-3 "vband_offset_mv"
    check_close [figure_values $lines vnotch_offset_mv] [expr {$::cases::n_offset * 1e3}] 1e-3 "vnotch_offset_mv"
    foreach v [figure_values $lines f0_err_pct] { check_close $v 0.0 0.01 "f0_err_pct" }
    foreach v [figure_values $lines bw_err_pct] { check_close $v 0.0 0.1 "bw_err_pct" }
    foreach v [figure_values $lines bp_gain_db] { check_close $v 0.0 0.01 "bp_gain_db" }
    check_close [figure_values $lines bw_spread_pct] 0.0 0.1 "bw_spread_pct"
    check_close [figure_values $lines f0_shift_pct] 0.0 0.01 "f0_shift_pct"
    check {[figure_values $lines notch_db] > 60} "notch_db [figure_values $lines notch_db]"
}

foreach {how pattern} {exit {exit code 1} error {printed: Error: fake} nowave {wrote no wave.txt}} {
    test lattice_run_fails_$how [list apply {{how pattern} {
        lassign [run_lattice fail_$how [list 0 15 $how]] code out
        check {$code != 0} "exit 0 with a failed run: $out"
        check {[regexp "run 0 15 failed: $pattern" $out]} "message: $out"
        check {![regexp {= } $out]} "figures printed by a failed bench: $out"
    }} $how $pattern]
}

test lattice_restarts_a_stalled_run {
    lassign [run_lattice stall {0 15 stall}] code out dir
    check {$code == 0} "exit $code: $out"
    check {[regexp {note: run_0_15 stopped .*maximum step of 13.5n} $out]} "restart note: $out"
    check {[file exists $dir/run_0_15/ngspice.stopped.log]} "the stopped run's log is kept"
    check {[regexp -line {^\.param tmax=13.5n$} [read_file $dir/run_0_15/deck.sp]]} "deck of the second attempt"
    set lines [split [string trim $out] \n]
    check_close [figure_values $lines f0_shift_pct] 0.0 0.01 "f0_shift_pct after the restart"
}

# The start and end times (ms) of each run's stand-in, from its log.
proc run_spans {dir} {
    set spans {}
    foreach run {run_m32_12 run_0_12 run_48_12 run_0_8 run_0_15} {
        set log [read_file $dir/$run/ngspice.log]
        if {[regexp {start (\d+)\s.*end (\d+)} $log -> a b]} { lappend spans [list $a $b] }
    }
    return $spans
}

# The most runs that ran at one time.
proc most_at_once {spans} {
    set most 0
    foreach span $spans {
        set t [lindex $span 0]
        set n 0
        foreach other $spans { if {[lindex $other 0] <= $t && $t < [lindex $other 1]} { incr n } }
        if {$n > $most} { set most $n }
    }
    return $most
}

test lattice_runs_within_slots {
    lassign [run_lattice slots2 {} {} 2] code out dir
    check {$code == 0} "exit $code: $out"
    set spans [run_spans $dir]
    check {[llength $spans] == 5} "runs: $spans"
    check {[most_at_once $spans] == 2} "most runs at once: [most_at_once $spans] ($spans)"
    check {![llength [glob -nocomplain $dir/slots/slot*]]} "slots left held: [glob -nocomplain $dir/slots/slot*]"
    check {![llength [glob -nocomplain $dir/slots/queue/*]]} "registrations left: [glob -nocomplain $dir/slots/queue/*]"
}

# A slot held by a live process is not taken; one left by an ended process is.
test lattice_slots_held_and_stale {
    global root
    set dir [scratch slots_held]
    file mkdir $dir/slots
    ::cases::write $dir/slots/slot0 "[pid]\n"
    # a process that has ended: a child that ran and was waited for
    set gone [exec [info nameofexecutable] << {puts [pid]}]
    ::cases::write $dir/slots/slot1 "$gone\n"
    ::cases::write $dir/header.spice "* header\n"
    ::cases::write $dir/cells.spice "* cells\n.subckt bl_beta v q g\nC0 v q 1f\n.ends bl_beta\n"
    set pairs [list SIGNOFF_HEADER $dir/header.spice SIGNOFF_NETLIST $dir/cells.spice SIGNOFF_DIR $dir \
                 SIGNOFF_VDD 3.3 SIGNOFF_CORNER tt \
                 BENLAT_NGSPICE [list [info nameofexecutable] [file join $root tests cases fake_ngspice.tcl]] \
                 BENLAT_FAKE_CASES [full_cases] BENLAT_FAKE_FAIL {} \
                 BENLAT_SLOT_DIR $dir/slots BENLAT_SLOTS 2]
    set code [with_env $pairs {exec [info nameofexecutable] [file join $root benches lattice.tcl] 2>@1} out options]
    check {$code == 0} "exit $code: $out"
    set spans [run_spans $dir]
    check {[llength $spans] == 5} "runs: $spans"
    check {[most_at_once $spans] == 1} "most runs at once: [most_at_once $spans] ($spans)"
    check {[string trim [read_file $dir/slots/slot0]] eq [pid]} "the live slot was taken"
}

# A run that stops early starts again at once, not after the others have ended.
test lattice_restarts_at_once {
    lassign [run_lattice stallnow {0 15 stallnow}] code out dir
    check {$code == 0} "exit $code: $out"
    check {[regexp {note: run_0_15 stopped .*maximum step of 13.5n} $out]} "restart note: $out"
    regexp -line {^start (\d+)} [read_file $dir/run_0_15/ngspice.log] -> again
    regexp -line {^end (\d+)} [read_file $dir/run_m32_12/ngspice.log] -> other
    check {[info exists again] && [info exists other] && $again < $other} \
        "second start of run_0_15 at [expr {[info exists again] ? $again : {?}}] ms, another run's end at [expr {[info exists other] ? $other : {?}}] ms"
}

test lattice_stalls_every_time {
    lassign [run_lattice stallall {0 15 stallall}] code out
    check {$code != 0} "exit 0 with a run that never completed: $out"
    check {[regexp {run 0 15 failed: exit code 1} $out]} "message: $out"
    check {![regexp {= } $out]} "figures printed by a failed bench: $out"
}

test lattice_invalid_run {
    set cases [scratch dead_cases]
    foreach file [glob [full_cases]/lat_*.txt] { file copy $file $cases }
    file copy -force [full_cases]/dead_48_12.txt $cases/lat_48_12.txt
    lassign [run_lattice invalid {} $cases] code out
    check {$code == 0} "exit $code: $out"
    set lines [split [string trim $out] \n]
    check {[figure_values $lines f0_err_pct] ne {}} "no f0 lines"
    check {[lindex [figure_values $lines f0_err_pct] end] eq "nan"} "f0 of the dead run: $out"
    check {[figure_values $lines bw_spread_pct] eq "nan"} "spread: $out"
    check {[regexp {note: run beta code 48 alpha code 12 does not count: notch gain at DC} $out]} "reason: $out"
}

test lattice_needs_its_environment {
    global root
    set code [with_env {SIGNOFF_HEADER {}} {exec [info nameofexecutable] [file join $root benches lattice.tcl] 2>@1} out options]
    check {$code != 0 && [regexp {SIGNOFF_HEADER is not set} $out]} "without SIGNOFF_HEADER: $out"
}

test notch_bench_single_run {
    global root
    set dir [scratch single_notch]
    ::cases::write $dir/header.spice "* header\n"
    ::cases::write $dir/cells.spice "* cells\n.subckt bl_beta v q g\nC0 v q 1f\n.ends bl_beta\n"
    set pairs [list SIGNOFF_HEADER $dir/header.spice SIGNOFF_NETLIST $dir/cells.spice SIGNOFF_DIR $dir \
                 SIGNOFF_VDD 3.3 SIGNOFF_CORNER tt \
                 BENLAT_NGSPICE [list [info nameofexecutable] [file join $root tests cases fake_ngspice.tcl]] \
                 BENLAT_FAKE_CASES [full_cases] BENLAT_FAKE_FAIL {0 12 stall} \
                 BENLAT_SLOT_DIR $dir/slots BENLAT_SLOTS 8]
    set code [with_env $pairs {exec [info nameofexecutable] [file join $root benches single.tcl] notch 2>@1} out options]
    check {$code == 0} "exit $code: $out"
    check {[regexp {run_notch stopped .*maximum step of 13.5n} $out]} "restart note: $out"
    check {[regexp -line {^depth_db = (\S+)$} $out -> depth] && $depth > 60} "depth: $out"
}

# The notch read over a length of its own, and with a step bound of its own, which a run that
# stops does not trade for another.
test notch_bench_length_and_step {
    global root
    foreach {name args fail want} {
        long {notch 128} {} ok
        fine {notch 128 5n} {0 12 stall} ok
        stopped {notch 128 5n} {0 12 stallall} failed
        short {notch 8} {} length
        step {notch 128 5} {} step
        beyond {notch 200} {} beyond
    } {
        set dir [scratch single_notch_$name]
        ::cases::write $dir/header.spice "* header\n"
        ::cases::write $dir/cells.spice "* cells\n.subckt bl_beta v q g\nC0 v q 1f\n.ends bl_beta\n"
        set pairs [list SIGNOFF_HEADER $dir/header.spice SIGNOFF_NETLIST $dir/cells.spice SIGNOFF_DIR $dir \
                     SIGNOFF_VDD 3.3 SIGNOFF_CORNER tt \
                     BENLAT_NGSPICE [list [info nameofexecutable] [file join $root tests cases fake_ngspice.tcl]] \
                     BENLAT_FAKE_CASES [full_cases] BENLAT_FAKE_FAIL $fail \
                     BENLAT_SLOT_DIR $dir/slots BENLAT_SLOTS 8]
        set code [with_env $pairs {exec [info nameofexecutable] [file join $root benches single.tcl] {*}$args 2>@1} out options]
        switch -- $want {
            ok {
                check {$code == 0} "$name: exit $code: $out"
                check {[regexp -line {^depth_db = (\S+)$} $out -> depth] && $depth > 60} "$name: depth: $out"
                check {[regexp -line {^\.param tstop=0\.00017$} [read_file $dir/run_notch/deck.sp]]} "$name: stop time of 40 + 128 + 2 clocks"
            }
            failed {
                check {$code != 0 && ![regexp {run again} $out]} "$name: exit $code: $out"
                check {[regexp -line {^\.param tmax=5n$} [read_file $dir/run_notch/deck.sp]]} "$name: step"
            }
            length { check {$code != 0 && [regexp {for the notch alone, 16 or more} $out]} "$name: exit $code: $out" }
            step { check {$code != 0 && [regexp {not a number of ns} $out]} "$name: exit $code: $out" }
            beyond { check {$code != 0 && ![regexp -line {^depth_db = } $out]} "$name: exit $code: $out" }
        }
    }
}
