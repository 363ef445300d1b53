# benlat demo: the top bench at tt (runs/top.toml) through signoff sim, with its progress as it
# runs.
# Usage: tclsh benches/demo.tcl (from the project's root; make demo)
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval ::demo {
    variable done 0
    variable output {}
    variable shown [dict create]
    variable events 0
}

# The last simulated time in a run's progress.txt, which the top bench's deck writes; empty if
# none.
proc ::demo::simulated {path} {
    if {![file readable $path]} { return {} }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set found [regexp -all -inline -line {^progress: simulated (\S+) s$} $text]
    if {![llength $found]} { return {} }
    set value [lindex $found end]
    if {![string is double -strict $value]} { return {} }
    return $value
}

# tstop of a deck, from its ".param tstop=" line; empty if it has none.
proc ::demo::stop_time {path} {
    if {![file readable $path]} { return {} }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {[regexp -line {^\.param tstop=(\S+)$} $text -> value] && [string is double -strict $value]} { return $value }
    return {}
}

proc ::demo::read_output {chan} {
    variable output
    variable done
    append output [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set done [expr {[catch {close $chan}] ? 2 : 1}]
}

# A progress line for each run that moved on by 2 us since the last one, and every event.
proc ::demo::report {top} {
    variable shown
    variable events
    set path [file join $top events.txt]
    if {[file readable $path]} {
        set chan [open $path r]
        set lines [split [string trim [read $chan]] \n]
        close $chan
        foreach line [lrange $lines $events end] { puts "demo: $line" }
        set events [llength $lines]
    }
    foreach dir [lsort [glob -nocomplain -type d -directory $top run_*]] {
        set now [simulated [file join $dir progress.txt]]
        if {$now eq {}} continue
        set last [expr {[dict exists $shown $dir] ? [dict get $shown $dir] : -1}]
        if {$now < $last} { set last -1 }
        if {$last >= 0 && $now - $last < 2e-6} continue
        dict set shown $dir $now
        set stop [stop_time [file join $dir deck.sp]]
        set line [format "%.1f us simulated" [expr {$now * 1e6}]]
        if {$stop ne {}} {
            append line [format " of %.1f us (%.0f%%)" [expr {$stop * 1e6}] [expr {100.0 * $now / $stop}]]
        }
        puts "demo: [file tail $dir] $line"
    }
    flush stdout
}

proc ::demo::main {} {
    global root
    variable done
    variable output
    cd $root
    set top [file join $root build signoff top.sim.top spec top tt]
    puts "demo: the IP at tt, its register loading beta 0 and alpha 12 after reset, filtering tones of 20 mV at fs/4 and fs/8; one run of 106 us simulated, about an hour of one core"
    flush stdout
    set chan [open |[list signoff sim runs/top.toml top --corner tt 2>@1] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list ::demo::read_output $chan]
    while {!$done} {
        after 10000 {set ::demo::tick 1}
        vwait ::demo::tick
        if {!$done} { report $top }
    }
    report $top
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(top |row |Not a sign-off)} $line]} { puts $line }
    }
    set wave [glob -nocomplain [file join $top run_* wave.txt]]
    if {$done != 1 || ![llength $wave]} {
        puts "demo: signoff sim failed; its output:"
        puts $output
        exit 1
    }
    puts "demo: waveforms in [join $wave {, }] (time, p1, p2, vband, vnotch, vin, vref)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::demo::main
}
