# benlat process runner: the whole-core benches' ngspice runs, each in its own folder on one
# thread, all at once, with the restart of a run that stopped on its time step.

namespace eval ::runner {
    # Maximum time steps, one an attempt. A whole-core run can stop with "Timestep too
    # small" at a clock edge (doc/failures/core-timestep-gear.rst); it is then run again
    # from the start with another step grid, and the figures come from that complete run.
    # 10 ns bounds the step between the clock edges, where the circuit is settled; near the
    # edges the error control sets it. It costs about 4 % more CPU than 25 ns and keeps
    # the step short into p2r's fall, where 25 ns runs stopped
    # (doc/failures/core-timestep-p2r.rst; runs at 5 and 25 ns are compared in doc/design.rst).
    variable steps {10n 13.5n 8n 16.5n}
    variable pending 0
    variable queue {}
    variable polling 0
    # count of this process's registrations in the machine's queue of waiting runs, which
    # orders those made in the same microsecond
    variable serial 0
}

# .param line of the code bits: beta 7-bit two's complement b6..b0, alpha a3..a0, each 0 or
# the named supply (vdd for the core's inputs, vddd for the register's).
proc ::runner::bits {beta alpha {level vdd}} {
    if {$beta < -64 || $beta > 63} { error "beta code $beta is outside -64..63" }
    if {$alpha < 0 || $alpha > 15} { error "alpha code $alpha is outside 0..15" }
    set u [expr {$beta & 0x7f}]
    set words {}
    for {set i 6} {$i >= 0} {incr i -1} {
        lappend words "b${i}v=[expr {($u >> $i) & 1 ? "{$level}" : 0}]"
    }
    for {set i 3} {$i >= 0} {incr i -1} {
        lappend words "a${i}v=[expr {($alpha >> $i) & 1 ? "{$level}" : 0}]"
    }
    return ".param [join $words]"
}

# Lines of a simulator log that void its run.
proc ::runner::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open|^\s*Undefined parameter|Too (few|many) parameters for subcircuit|is not a valid .* line, ignored|Message: .*(failed to|cannot open|mismatched)} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ::runner::drain {chan log dir command} {
    variable status
    variable pending
    puts -nonewline $log [read $chan]
    if {![eof $chan]} return
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    set code 0
    if {[catch {close $chan} message options]} {
        set why [dict get $options -errorcode]
        switch -- [lindex $why 0] {
            CHILDSTATUS { set code "exit code [lindex $why 2]" }
            CHILDKILLED { set code "killed by [lindex $why 2]" }
            default { set code $message }
        }
    }
    close $log
    set status($dir) $code
    # a run that stopped on its time step starts again at once in its slot, while the others
    # go on
    if {![retry $dir $command]} { done $dir }
}

# A run has ended for good: its slot goes to the next run waiting.
proc ::runner::done {dir} {
    variable pending
    variable slot
    if {[info exists slot($dir)]} {
        file delete $slot($dir)
        unset slot($dir)
    }
    unregister $dir
    incr pending -1
    after 0 ::runner::fill
}

# Simulator slots. A whole-core run takes most of a core for many minutes, and the benches
# of a sign-off run start many such runs at once: with more runs than cores every run takes
# more CPU time, as they evict each other's working set from the caches. So at most
# BENLAT_SLOTS runs (by default the machine's cores) run at once on the machine, across
# benches and sign-off runs: each run holds a file slotK in the slot folder (BENLAT_SLOT_DIR,
# by default benlat-slots in the temporary folder) that names the bench's process while it
# runs. A slot whose process has ended is free.
#
# The runs that wait are started longest first across benches, so that the longest run does
# not start last and set the end of the whole sign-off run: each waiting run registers its
# length in clocks in the folder queue inside the slot folder, and a free slot goes to the
# longest run waiting on the machine, runs of equal length in the order of registration. A
# run of no clocks (an OTA fixture deck, seconds long) takes no slot and starts at once.
proc ::runner::slot_count {} {
    if {[info exists ::env(BENLAT_SLOTS)] && [string is integer -strict $::env(BENLAT_SLOTS)] && $::env(BENLAT_SLOTS) > 0} {
        return $::env(BENLAT_SLOTS)
    }
    # nproc gives the cores that this process may run on; it would also follow
    # OMP_NUM_THREADS, which signoff sets to 1 for a bench's own threads, not for its runs
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n] && [string is integer -strict [string trim $n]] && [string trim $n] > 0} {
        return [string trim $n]
    }
    error "runner: the number of cores is unknown (nproc failed: $n); set BENLAT_SLOTS"
}

proc ::runner::slot_dir {} {
    if {[info exists ::env(BENLAT_SLOT_DIR)] && $::env(BENLAT_SLOT_DIR) ne {}} {
        set dir $::env(BENLAT_SLOT_DIR)
    } else {
        set tmp /tmp
        if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne {}} { set tmp $::env(TMPDIR) }
        set dir [file join $tmp benlat-slots]
    }
    file mkdir $dir
    return $dir
}

proc ::runner::queue_dir {} {
    set dir [file join [slot_dir] queue]
    file mkdir $dir
    return $dir
}

# The start time of a process (clock ticks since boot, /proc/PID/stat), or empty when it has
# ended, also when it is a zombie that its parent has not waited for yet. With the process id
# it names one process, even after its id is given to another.
proc ::runner::start_time {pid} {
    if {[catch {
        set chan [open /proc/$pid/stat r]
        set text [read $chan]
        close $chan
    }]} { return {} }
    # the fields after the command's name, which is in parentheses and may hold spaces: the
    # state is field 3, the first after the name, and the start time field 22
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    if {[lindex $fields 0] in {Z X}} { return {} }
    return [lindex $fields 19]
}

# Whether the process that wrote "PID ?START?" into a slot or a registration still runs.
proc ::runner::alive {pid {start {}}} {
    if {![string is integer -strict $pid]} { return 0 }
    set now [start_time $pid]
    if {$now eq {}} { return 0 }
    return [expr {$start eq {} || $start eq $now}]
}

# The free slots: files that do not exist, or that a process which has ended left behind.
proc ::runner::free_slots {} {
    set dir [slot_dir]
    set free 0
    for {set k 0} {$k < [slot_count]} {incr k} {
        set owner [read_owner [file join $dir slot$k]]
        if {$owner eq {} || ![alive {*}[lrange $owner 0 1]]} { incr free }
    }
    return $free
}

# The words of a slot or registration file, or empty when it does not exist (any more).
proc ::runner::read_owner {path} {
    if {[catch {
        set chan [open $path r]
        set text [read $chan]
        close $chan
    }]} { return {} }
    return [regexp -all -inline {\S+} $text]
}

# Take a free slot: its path, or empty when every slot is held by a live process.
proc ::runner::take_slot {} {
    set dir [slot_dir]
    for {set k 0} {$k < [slot_count]} {incr k} {
        set path [file join $dir slot$k]
        if {[claim $path]} { return $path }
        set owner [read_owner $path]
        if {[llength $owner] && ![alive {*}[lrange $owner 0 1]]} {
            file delete $path
            if {[claim $path]} { return $path }
        }
    }
    return {}
}

# Create a slot file that does not exist yet, with this process's id and start time in it;
# 1 if it was made.
proc ::runner::claim {path} {
    if {[catch {open $path {WRONLY CREAT EXCL}} chan]} { return 0 }
    puts $chan "[pid] [start_time [pid]]"
    close $chan
    return 1
}

# Register a waiting run of so many clocks in the machine's queue: a file "PID START CLOCKS
# STAMP SERIAL", STAMP the time of registration in microseconds and SERIAL this process's
# count, written under another name and renamed, so that no reader sees half of it.
proc ::runner::register {dir clocks} {
    variable serial
    variable entry
    set queue [queue_dir]
    set stamp [clock microseconds]
    set name [format "%d.%d.%d" $stamp [pid] [incr serial]]
    set chan [open [file join $queue .$name] w]
    puts $chan "[pid] [start_time [pid]] $clocks $stamp $serial"
    close $chan
    file rename -force [file join $queue .$name] [file join $queue $name]
    set entry($dir) [file join $queue $name]
    event $dir "waits for a slot, $clocks clocks"
}

proc ::runner::unregister {dir} {
    variable entry
    if {[info exists entry($dir)]} {
        file delete $entry($dir)
        unset entry($dir)
    }
}

# The live registrations on the machine, longest first and then in the order of
# registration: a list of their paths. A registration whose process has ended is stale: it is
# ignored and removed.
proc ::runner::waiting {} {
    set found {}
    foreach path [glob -nocomplain -types f -directory [queue_dir] *] {
        set words [read_owner $path]
        if {![llength $words]} continue
        lassign $words pid start clocks stamp serial
        if {![alive $pid $start]} {
            file delete $path
            continue
        }
        if {[llength $words] != 5 || ![string is double -strict $clocks] || ![string is wideinteger -strict $stamp]
            || ![string is integer -strict $serial]} continue
        lappend found [list $clocks $stamp $pid $serial $path]
    }
    return [lmap one [lsort -command ::runner::before $found] {lindex $one end}]
}

proc ::runner::before {a b} {
    lassign $a clocks_a stamp_a pid_a serial_a
    lassign $b clocks_b stamp_b pid_b serial_b
    foreach {x y} [list $clocks_b $clocks_a $stamp_a $stamp_b $pid_a $pid_b $serial_a $serial_b] {
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

# Start the waiting runs that find a slot: this process's longest waiting run starts when
# fewer live runs on the machine wait before it than there are free slots. Look again every
# two seconds while some wait.
proc ::runner::fill {} {
    variable queue
    variable slot
    variable polling
    variable entry
    while {[llength $queue]} {
        lassign [lindex $queue 0] dir command
        set line [waiting]
        set ahead [lsearch -exact $line $entry($dir)]
        if {$ahead < 0} {
            # the registration is gone (a process that can't read /proc finds every one
            # stale): registered again, and this run does not wait for a queue it can't see
            register $dir [lindex $queue 0 2]
            set ahead 0
        }
        if {$ahead >= [free_slots]} break
        set path [take_slot]
        if {$path eq {}} break
        set queue [lrange $queue 1 end]
        unregister $dir
        set slot($dir) $path
        if {![launch $dir $command]} { done $dir }
    }
    if {[llength $queue] && !$polling} {
        set polling 1
        after 2000 {set ::runner::polling 0; ::runner::fill}
    }
}

# One line in events.txt beside the run folders, for whoever follows a long run.
proc ::runner::event {dir text} {
    set chan [open [file join [file dirname $dir] events.txt] a]
    puts $chan "[clock format [clock seconds] -format %H:%M:%S] [file tail $dir]: $text"
    close $chan
}

# Start the simulator in one folder (deck.sp there, one thread through its .spiceinit).
proc ::runner::launch {dir command} {
    variable status
    file delete [file join $dir wave.txt]
    set log [open [file join $dir ngspice.log] w]
    set here [pwd]
    cd $dir
    set failed [catch {open |[list {*}$command -b deck.sp 2>@1] r} chan]
    cd $here
    if {$failed} {
        close $log
        set status($dir) "did not start: $chan"
        return 0
    }
    fconfigure $chan -blocking 0 -translation binary
    fileevent $chan readable [list ::runner::drain $chan $log $dir $command]
    event $dir started
    return 1
}

# What voids a finished run: its exit, an error line in its log, or no wave.txt; empty for
# a good run.
proc ::runner::problem {dir} {
    variable status
    set problem $status($dir)
    if {$problem eq "0"} { set problem {} }
    if {$problem eq {}} {
        set found [log_errors [read_log $dir]]
        if {[llength $found]} { set problem "printed: [lindex $found 0]" }
    }
    if {$problem eq {} && ![file exists [file join $dir wave.txt]]} { set problem "wrote no wave.txt" }
    return $problem
}

proc ::runner::read_log {dir} {
    set chan [open [file join $dir ngspice.log] r]
    set text [read $chan]
    close $chan
    return $text
}

# A run that stopped with "Timestep too small" is run again from the start with the next
# maximum step, as soon as it stops; every restart is reported on stderr, as a note line and
# in events.txt. Returns 1 when it started the run again.
proc ::runner::retry {dir command} {
    variable steps
    variable attempt
    if {![string match -nocase "*timestep too small*" [read_log $dir]]} { return 0 }
    if {$attempt($dir) + 1 >= [llength $steps]} { return 0 }
    set step [lindex $steps [incr attempt($dir)]]
    set why [problem $dir]
    event $dir "failed: $why"
    puts "note: [file tail $dir] stopped ($why); run again with a maximum step of $step"
    puts stderr "runner: [file tail $dir] run again with a maximum step of $step"
    event $dir "stopped ($why); run again from the start with a maximum step of $step"
    set path [file join $dir deck.sp]
    set chan [open $path r]
    set text [read $chan]
    close $chan
    regsub -line {^\.param tmax=.*$} $text ".param tmax=$step" text
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    file rename -force [file join $dir ngspice.log] [file join $dir ngspice.stopped.log]
    return [launch $dir $command]
}

# Run the simulator in each folder, all at once as far as the slots allow, each run that
# stops on its time step again at once with the next maximum step, up to the last of the
# steps. clocks gives each folder's run length in clocks (stop time over the clock period),
# by which the runs wait for their slots; a run of 0 clocks starts at once without one.
# Returns a dict folder -> problem, empty for a good run.
proc ::runner::simulate_all {dirs command clocks} {
    variable status
    variable pending
    variable attempt
    variable queue
    variable slot
    variable entry
    array unset status
    array unset attempt
    array unset slot
    array unset entry
    set queue {}
    set pending [llength $dirs]
    set free {}
    foreach dir $dirs {
        set attempt($dir) 0
        set status($dir) "not run"
        if {![dict exists $clocks $dir] || ![string is double -strict [dict get $clocks $dir]] || [dict get $clocks $dir] < 0} {
            error "runner: no length in clocks for the run in $dir"
        }
        set n [dict get $clocks $dir]
        if {$n == 0} { lappend free $dir; continue }
        lappend queue [list $dir $command $n]
    }
    # this process's runs longest first, equal ones in the order given, as the machine's
    # queue orders them
    set queue [lsort -real -decreasing -index 2 $queue]
    foreach item $queue {
        lassign $item dir - n
        register $dir $n
    }
    foreach dir $free {
        if {![launch $dir $command]} { done $dir }
    }
    fill
    while {$pending > 0} { vwait ::runner::pending }
    set out [dict create]
    foreach dir $dirs {
        set problem [problem $dir]
        event $dir [expr {$problem eq {} ? "finished" : "failed: $problem"}]
        dict set out $dir $problem
    }
    return $out
}

# Write each deck (a flat list: label, folder, text), check it against the netlist, and run
# them all as in simulate_all, as many at once as the slots allow; clocks gives each label's
# run length in clocks. Returns a dict: decks, the problems of the decks as lines for stderr
# (then nothing was run), and runs, label -> line for each run that did not finish; each line
# begins with the bench's name.
proc ::runner::run_decks {bench decks netlist command clocks} {
    set dirs {}
    set lengths {}
    foreach {label dir text} $decks {
        file mkdir $dir
        set chan [open [file join $dir deck.sp] w]
        puts -nonewline $chan $text
        close $chan
        lappend dirs $dir
        if {![dict exists $clocks $label]} { error "runner: no length in clocks for the run $label of $bench" }
        dict set lengths $dir [dict get $clocks $label]
    }
    set lines {}
    foreach dir $dirs {
        set found [deck_problems [file join $dir deck.sp] $netlist]
        if {[llength $found]} { lappend lines "$bench: [file join $dir deck.sp]: [join $found {; }]" }
    }
    if {[llength $lines]} { return [dict create decks $lines runs {}] }
    set problems [simulate_all $dirs $command $lengths]
    set failed [dict create]
    foreach {label dir text} $decks {
        set problem [dict get $problems $dir]
        if {$problem ne {}} {
            dict set failed $label "$bench: run $label failed: $problem; see [file join $dir ngspice.log]"
        }
    }
    return [dict create decks {} runs $failed]
}

# run_decks, or its problems on stderr and exit 1.
proc ::runner::run_or_exit {bench decks netlist command clocks} {
    set result [run_decks $bench $decks $netlist $command $clocks]
    set lines [concat [dict get $result decks] [dict values [dict get $result runs]]]
    if {[llength $lines]} {
        foreach line $lines { puts stderr $line }
        exit 1
    }
}

# Clocks of a run that stops at stop (s), for the order of the slots: whole clocks of period,
# a part of one counted as one.
proc ::runner::clocks {stop period} {
    return [expr {int(ceil($stop / $period - 1e-6))}]
}

# What signoff gives a command bench: header, netlist, run folder and corner, normalised,
# and the simulator's command line.
proc ::runner::settings {} {
    return [list [file normalize [need SIGNOFF_HEADER]] [file normalize [need SIGNOFF_NETLIST]] \
        [file normalize [need SIGNOFF_DIR]] [need SIGNOFF_CORNER] [simulator]]
}

proc ::runner::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        puts stderr "$::argv0: $name is not set; signoff sets it for a command bench"
        exit 1
    }
    return $::env($name)
}

# The simulator; a test points BENLAT_NGSPICE at a script of its own.
proc ::runner::simulator {} {
    if {[info exists ::env(BENLAT_NGSPICE)] && $::env(BENLAT_NGSPICE) ne {}} { return $::env(BENLAT_NGSPICE) }
    return ngspice
}

# The .subckt definitions that a deck reaches through its .include lines: a dict name ->
# list of {file body}. A relative path counts from the including file's folder, as ngspice
# takes it; .lib sections (the kit's models) are not followed.
proc ::runner::deck_subckts {path {found {}}} {
    if {![file readable $path]} { error "deck or include $path can't be read" }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set name {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$name ne {}} {
            if {$key eq ".ends"} {
                dict lappend found $name [list $path $body]
                set name {}
            } else {
                lappend body $line
            }
            continue
        }
        if {$key eq ".subckt"} {
            set name [lindex $words 1]
            set body {}
        } elseif {$key eq ".include" || $key eq ".inc"} {
            set file [string trim [lindex $words 1] {"'}]
            if {[file pathtype $file] ne "absolute"} { set file [file join [file dirname $path] $file] }
            set found [deck_subckts [file normalize $file] $found]
        }
    }
    if {$name ne {}} { error "$path: .subckt $name has no .ends" }
    return $found
}

# Problems of a whole-core deck: a subcircuit defined twice (ngspice would keep one of them
# without a word), or a beta stage that is not the extracted one from the netlist that
# signoff hands over. The extraction is flat, so it instantiates none of the schematic's
# subcells.
proc ::runner::deck_problems {path netlist} {
    set found [deck_subckts $path]
    set problems {}
    # The netlist that signoff hands over repeats a kit cell's .subckt, word for word, for
    # each leaf that uses it; only definitions that differ leave the choice to ngspice.
    dict for {name places} $found {
        if {[llength [lsort -unique [lmap place $places {lindex $place 1}]]] > 1} {
            set files [lsort -unique [lmap place $places {lindex $place 0}]]
            lappend problems ".subckt $name is defined [llength $places] times ([join $files {, }])"
        }
    }
    if {![dict exists $found bl_beta]} {
        lappend problems "no .subckt bl_beta"
    } else {
        lassign [lindex [dict get $found bl_beta] 0] file body
        if {[file normalize $file] ne [file normalize $netlist]} {
            lappend problems "bl_beta comes from $file, not from the netlist $netlist"
        }
        foreach line $body {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] in {bl_ota bl_tg bl_inv bl_cbeta}} {
                lappend problems "bl_beta instantiates [lindex $words end]: it is the schematic, not the extraction"
                break
            }
        }
    }
    return $problems
}
