# Progress of long runs: the runner's events and the demo's reading of ngspice's progress.
source [file join $root benches demo.tcl]

test progress_reads_last_progress_line {
    set dir [scratch progress_log]
    ::cases::write $dir/ngspice.log "Circuit: x\nprogress: simulated 2.00001E-05 s\nsupply_a = 1\nprogress: simulated 4.75e-05 s\n"
    check_close [::demo::simulated $dir/ngspice.log] 4.75e-05 1e-12 "simulated time"
}

test progress_without_reference_values {
    set dir [scratch progress_none]
    ::cases::write $dir/ngspice.log "Circuit: x\nDoing analysis at TEMP = 27\n progress: simulated 3e-05 s later\n"
    check {[::demo::simulated $dir/ngspice.log] eq {}} "time from a log without progress"
    check {[::demo::simulated $dir/missing.log] eq {}} "time from a missing log"
    ::cases::write $dir/garbled.log "progress: simulated 4.7.5e-0x s\n"
    check {[::demo::simulated $dir/garbled.log] eq {}} "time from a garbled line"
}

test progress_stop_time_of_deck {
    set dir [scratch progress_deck]
    ::cases::write $dir/deck.sp "* deck\n.param tclear=3e-06\n.param tstop=1.07e-04\n.end\n"
    check_close [::demo::stop_time $dir/deck.sp] 1.07e-04 1e-12 "tstop"
    ::cases::write $dir/none.sp "* deck\n.end\n"
    check {[::demo::stop_time $dir/none.sp] eq {}} "tstop of a deck without one"
}

test progress_events_of_a_restart {
    lassign [run_lattice events {0 15 stall}] code out dir
    check {$code == 0} "exit $code: $out"
    set lines [split [string trim [read_file $dir/events.txt]] \n]
    set mine [lsearch -all -inline $lines {* run_0_15: *}]
    check {[llength $mine] == 6} "events of run_0_15: $mine"
    check {[string match {* waits for a slot, 138 clocks} [lindex $mine 0]]} "first event: [lindex $mine 0]"
    check {[string match {* started} [lindex $mine 1]]} "start event: [lindex $mine 1]"
    check {[string match {* failed: exit code 1} [lindex $mine 2]]} "stop event: [lindex $mine 2]"
    check {[regexp {stopped \(exit code 1\); run again from the start with a maximum step of 13.5n} [lindex $mine 3]]} "restart event: [lindex $mine 3]"
    check {[string match {* started} [lindex $mine 4]]} "second start: [lindex $mine 4]"
    check {[string match {* finished} [lindex $mine end]]} "last event: [lindex $mine end]"
}

