# The deck check of the whole-core benches: every .subckt once, bl_beta the extraction.

proc deck_case {name netlist_body {core_extra {}}} {
    set dir [scratch deck_$name]
    ::cases::write $dir/netlist.spice "* cells\n$netlist_body"
    ::cases::write $dir/core.sp "* core\n.include stage_d.sp\n$core_extra.subckt benlat_core a b\nXD a b bl_delay\n.ends benlat_core\n"
    ::cases::write $dir/stage_d.sp ".subckt bl_delay a b\nR1 a b 1k\n.ends bl_delay\n"
    ::cases::write $dir/deck.sp "* deck\n.lib /nokit/models.lib mos_tt\n.include \"$dir/netlist.spice\"\n.include core.sp\n.end\n"
    return $dir
}

set flat_beta ".subckt bl_beta v q g vdd vss\nX0 g p2r x vss sg13_hv_nmos w=4u l=0.45u\nC0 x vss 1.2f\n.ends bl_beta\n.subckt bl_ota inp inn out\nR1 inp out 1k\n.ends bl_ota\n"
set schematic_beta ".subckt bl_beta v q g vdd vss\nXota vref x g nbias pbias ncas pcas vdd vss bl_ota\n.ends bl_beta\n"

test deck_extracted_beta_passes {
    set dir [deck_case good $::flat_beta]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 0} "problems: $problems"
    set found [::runner::deck_subckts $dir/deck.sp]
    check {[lsort [dict keys $found]] eq {benlat_core bl_beta bl_delay bl_ota}} "found [dict keys $found]"
}

# A kit cell that the netlist brings twice, word for word, is one definition; a second
# definition that differs in one device is two.
test deck_repeated_kit_cell_passes {
    set inv ".subckt sg13g2_inv_1 Y A VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
    set dir [deck_case kit_twice "$::flat_beta$inv$inv"]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 0} "problems: $problems"
    set other [string map {w=0.74u w=0.84u} $inv]
    set dir [deck_case kit_differs "$::flat_beta$inv$other"]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 1 && [string match "*sg13g2_inv_1 is defined 2 times*" [lindex $problems 0]]} "problems: $problems"
}

test deck_second_beta_fails {
    set dir [deck_case twice $::flat_beta ".include beta_schematic.sp\n"]
    ::cases::write $dir/beta_schematic.sp $::schematic_beta
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 1 && [string match "*bl_beta is defined 2 times*" [lindex $problems 0]]} "problems: $problems"
}

test deck_schematic_beta_fails {
    set dir [deck_case schematic $::schematic_beta]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 1 && [string match "*instantiates bl_ota*" [lindex $problems 0]]} "problems: $problems"
}

test deck_beta_from_elsewhere_fails {
    set dir [deck_case elsewhere {} ".include beta_flat.sp\n"]
    ::cases::write $dir/beta_flat.sp $::flat_beta
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 1 && [string match "*not from the netlist*" [lindex $problems 0]]} "problems: $problems"
}

test deck_without_beta_fails {
    set dir [deck_case none ".subckt bl_ota a b\n.ends bl_ota\n"]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {$problems eq {{no .subckt bl_beta}}} "problems: $problems"
}

test deck_missing_include_fails {
    set dir [deck_case missing $::flat_beta ".include gone.sp\n"]
    check_error {::runner::deck_problems $dir/deck.sp $dir/netlist.spice} {} {can't be read}
    ::cases::write $dir/cut.sp ".subckt bl_beta a b\nR1 a b 1k\n"
    check_error {::runner::deck_subckts $dir/cut.sp} {} {has no .ends}
}

# The decks that the whole-core benches write, with the project's own core files: each
# .subckt once, and bl_beta the extraction that the netlist brings.
test project_decks_define_each_subckt_once {
    global root
    set dir [scratch project_decks]
    ::cases::write $dir/header.spice "* header\n"
    ::cases::write $dir/cells.spice "* cells\n$::flat_beta"
    set decks {}
    foreach run $::lattice::runs {
        lassign $run beta alpha N
        lappend decks [::lattice::deck $beta $alpha $N $dir/header.spice $dir/cells.spice $root tt]
    }
    source [file join $root benches topcode.tcl]
    foreach run [concat $::topcode::runs $::topcode::codes] {
        lassign $run beta alpha amp
        lappend decks [::topcode::deck $beta $alpha $amp $dir/header.spice $dir/cells.spice $root tt]
    }
    foreach {text index} [concat {*}[lmap deck $decks {list $deck 0}]] {
        set path $dir/deck.sp
        ::cases::write $path $text
        set problems [::runner::deck_problems $path $dir/cells.spice]
        check {[llength $problems] == 0} "problems: $problems"
        set found [::runner::deck_subckts $path]
        foreach name {benlat_core bl_delay bl_neg bl_integ bl_sum bl_alpha bl_bpout bl_nout} {
            check {[dict exists $found $name]} "the deck reaches no .subckt $name"
        }
    }
}

# The slots follow the cores, not OMP_NUM_THREADS, which signoff sets to 1 for its benches.
test slots_ignore_omp_threads {
    with_env {BENLAT_SLOTS {} OMP_NUM_THREADS {}} {::runner::slot_count} plain options
    with_env {BENLAT_SLOTS {} OMP_NUM_THREADS 1} {::runner::slot_count} one options
    check {[string is integer -strict $plain] && $plain > 0} "slots: $plain"
    check {$one == $plain} "slots with OMP_NUM_THREADS=1: $one, without: $plain"
    with_env {BENLAT_SLOTS 3 OMP_NUM_THREADS 1} {::runner::slot_count} three options
    check {$three == 3} "BENLAT_SLOTS 3 gave $three"
}

# The machine's queue of waiting runs: longest first, equal lengths in the order of
# registration; a registration whose process has ended, or whose process id now names
# another process, is stale, ignored and removed.
proc runner_registration {dir name pid start clocks stamp serial} {
    file mkdir $dir/slots/queue
    ::cases::write $dir/slots/queue/$name "$pid $start $clocks $stamp $serial\n"
    return [file join $dir slots queue $name]
}

test runner_queue_longest_first {
    set dir [scratch runner_queue]
    set me [pid]
    set start [::runner::start_time $me]
    check {[string is integer -strict $start]} "start time of this process: $start"
    set gone [exec [info nameofexecutable] << {puts [pid]}]
    set short [runner_registration $dir a $me $start 90 1000 1]
    set long [runner_registration $dir b $me $start 256 3000 2]
    set equal [runner_registration $dir c $me $start 256 2000 3]
    set same [runner_registration $dir d $me $start 90 1000 4]
    set dead [runner_registration $dir e $gone 1 1000 1 1]
    set reused [runner_registration $dir f $me [expr {$start + 1}] 1000 1 1]
    with_env [list BENLAT_SLOT_DIR $dir/slots] {::runner::waiting} line options
    check {$line eq [list $equal $long $short $same]} "order: [lmap path $line {file tail $path}]"
    check {![file exists $dead] && ![file exists $reused]} "stale registrations left: [glob -nocomplain -tails -directory $dir/slots/queue *]"
}

# The fake simulator's start and end (ms) in a run folder's log.
proc runner_span {dir} {
    if {![file exists $dir/ngspice.log] || ![regexp {start (\d+)\s.*end (\d+)} [read_file $dir/ngspice.log] -> a b]} {
        fail_test "no run in $dir"
    }
    return [list $a $b]
}

# Environment of the runner with the fake simulator, slots in the folder's slots.
proc runner_env {dir slots} {
    global root
    return [list BENLAT_NGSPICE [list [info nameofexecutable] [file join $root tests cases fake_ngspice.tcl]] \
        BENLAT_FAKE_CASES [full_cases] BENLAT_FAKE_FAIL {} BENLAT_SLOT_DIR $dir/slots BENLAT_SLOTS $slots]
}

# A run folder with a deck that the fake simulator takes (beta 0, alpha 12).
proc runner_deck {dir} {
    file mkdir $dir
    ::cases::write $dir/deck.sp "* runner test\n[::runner::bits 0 12]\n.param tmax=10n\n.end\n"
    return $dir
}

# Within one bench: with one slot, the longer run starts first though it is given last.
test runner_longest_first_in_a_bench {
    set dir [scratch runner_in_bench]
    set short [runner_deck $dir/short]
    set long [runner_deck $dir/long]
    set code [with_env [runner_env $dir 1] {
        ::runner::simulate_all [list $short $long] [::runner::simulator] [dict create $short 90 $long 256]
    } problems options]
    check {$code == 0 && [dict get $problems $short] eq {} && [dict get $problems $long] eq {}} "runs: $problems"
    lassign [runner_span $long] long_start long_end
    lassign [runner_span $short] short_start
    check {$long_end <= $short_start} "long run $long_start to $long_end ms, short run from $short_start ms"
    check {![llength [glob -nocomplain $dir/slots/queue/*]]} "registrations left: [glob -nocomplain $dir/slots/queue/*]"
}

# Across benches: a short run registered by one process before a long one by another still
# starts after it when one slot comes free.
test runner_longest_first_across_benches {
    global root
    set dir [scratch runner_across]
    file mkdir $dir/slots
    # the one slot is held by this process until both runs wait
    ::cases::write $dir/slots/slot0 "[pid] [::runner::start_time [pid]]\n"
    ::cases::write $dir/bench.tcl [string map [list @ROOT@ $root] {
        source @ROOT@/lib/runner.tcl
        lassign $argv dir clocks
        set problems [::runner::simulate_all [list $dir] [::runner::simulator] [dict create $dir $clocks]]
        set chan [open $dir.done w]; puts $chan [dict get $problems $dir]; close $chan
    }]
    set children {}
    set registered 0
    foreach {name clocks} {short 90 long 256} {
        runner_deck $dir/$name
        with_env [runner_env $dir 1] {exec [info nameofexecutable] $dir/bench.tcl $dir/$name $clocks >& $dir/$name.out &} child options
        lappend children $child
        incr registered
        set until [expr {[clock milliseconds] + 10000}]
        while {[llength [glob -nocomplain $dir/slots/queue/*]] < $registered && [clock milliseconds] < $until} { after 50 }
        check {[llength [glob -nocomplain $dir/slots/queue/*]] == $registered} "registrations of the $name run: [glob -nocomplain -tails -directory $dir/slots/queue *]"
    }
    file delete $dir/slots/slot0
    set until [expr {[clock milliseconds] + 20000}]
    while {!([file exists $dir/short.done] && [file exists $dir/long.done]) && [clock milliseconds] < $until} { after 100 }
    foreach child $children { if {[::runner::alive $child]} { catch {exec kill $child} } }
    check {[file exists $dir/short.done] && [file exists $dir/long.done]} "the runs did not end: [read_file $dir/short.out] [read_file $dir/long.out]"
    check {[string trim [read_file $dir/short.done]] eq {} && [string trim [read_file $dir/long.done]] eq {}} "problems: [read_file $dir/short.done] [read_file $dir/long.done]"
    lassign [runner_span $dir/long] long_start long_end
    lassign [runner_span $dir/short] short_start
    check {$long_end <= $short_start} "long run $long_start to $long_end ms, short run (registered first) from $short_start ms"
}

# Stale registrations, longer than the run that waits, do not hold it back, and are removed.
test runner_stale_registrations_ignored {
    set dir [scratch runner_stale]
    set gone [exec [info nameofexecutable] << {puts [pid]}]
    set dead [runner_registration $dir a $gone 1 100000 1 1]
    set reused [runner_registration $dir b [pid] [expr {[::runner::start_time [pid]] + 1}] 100000 1 1]
    set run [runner_deck $dir/run]
    # a guard: a run that waits for ever ends the wait after 10 s, and the test fails
    set guard [after 10000 {set ::runner::pending -1}]
    set code [with_env [runner_env $dir 1] {
        ::runner::simulate_all [list $run] [::runner::simulator] [dict create $run 90]
    } problems options]
    after cancel $guard
    check {$code == 0 && [dict get $problems $run] eq {}} "run: $problems $options"
    check {![file exists $dead] && ![file exists $reused]} "stale registrations left: [glob -nocomplain -tails -directory $dir/slots/queue *]"
}

# A run of no clocks (an OTA deck) takes no slot: it runs while every slot is held.
test runner_run_of_no_clocks_takes_no_slot {
    set dir [scratch runner_free]
    file mkdir $dir/slots
    ::cases::write $dir/slots/slot0 "[pid] [::runner::start_time [pid]]\n"
    set run [runner_deck $dir/run]
    set code [with_env [runner_env $dir 1] {
        ::runner::simulate_all [list $run] [::runner::simulator] [dict create $run 0]
    } problems options]
    check {$code == 0 && [dict get $problems $run] eq {}} "run: $problems"
    check {[glob -nocomplain -tails -directory $dir/slots/queue *] eq {}} "registrations: [glob -nocomplain $dir/slots/queue/*]"
    check {[string trim [read_file $dir/slots/slot0]] eq "[pid] [::runner::start_time [pid]]"} "slot0: [read_file $dir/slots/slot0]"
}

# Every run needs its length: a missing or negative one is an error before anything runs.
test runner_needs_run_lengths {
    set dir [scratch runner_lengths]
    set run [runner_deck $dir/run]
    check_error {::runner::simulate_all [list $run] false [dict create]} {} {no length in clocks}
    check_error {::runner::simulate_all [list $run] false [dict create $run -5]} {} {no length in clocks}
    check_error {::runner::run_decks test [list a $run "* deck\n"] $dir/cells.spice false [dict create b 5]} {} {no length in clocks for the run a}
    check {![file exists $run/ngspice.log]} "a run started"
    check {[::runner::clocks 1.22e-4 1e-6] == 122 && [::runner::clocks 3.02e-6 1e-6] == 4} "clocks: [::runner::clocks 1.22e-4 1e-6], [::runner::clocks 3.02e-6 1e-6]"
}
