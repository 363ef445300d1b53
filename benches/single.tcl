# benlat notch and carrier benches: one whole-core run each, restarted as the lattice's are.
# Usage: tclsh benches/single.tcl notch|carrier  (a signoff command bench)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib runner.tcl]

namespace eval ::single {
    # bench -> {body post parameters}
    variable benches [dict create \
        notch [list impulse.sp notch_post.tcl [list [::runner::bits 0 12] {*}[measure::impulse_params]]] \
        carrier [list carrier.sp carrier_post.tcl [list [::runner::bits 0 12] {*}[measure::carrier_params]]]]
}

proc ::single::main {bench} {
    variable benches
    global root
    if {![dict exists $benches $bench]} {
        puts stderr "single: no bench $bench; give notch or carrier"
        exit 1
    }
    lassign [dict get $benches $bench] body post parameters
    set header [file normalize [::runner::need SIGNOFF_HEADER]]
    set netlist [file normalize [::runner::need SIGNOFF_NETLIST]]
    set top [file normalize [::runner::need SIGNOFF_DIR]]
    set command [runner::simulator]
    set dir [file join $top run_$bench]
    file mkdir $dir
    set chan [open [file join $dir deck.sp] w]
    puts $chan [join [list "* benlat $bench, corner [::runner::need SIGNOFF_CORNER]" \
        ".include \"$header\"" ".include \"$netlist\"" {*}$parameters \
        ".param tmax=[lindex $::runner::steps 0]" \
        ".include \"[file join $root benches $body]\"" ".end"] \n]
    close $chan
    set found [::runner::deck_problems [file join $dir deck.sp] $netlist]
    if {[llength $found]} {
        puts stderr "single: [file join $dir deck.sp]: [join $found {; }]"
        exit 1
    }
    set problem [dict get [::runner::simulate_all [list $dir] $command] $dir]
    if {$problem ne {}} {
        puts stderr "single: the $bench run failed: $problem; see [file join $dir ngspice.log]"
        exit 1
    }
    # figures that the deck prints itself (the carrier's power_mw)
    set chan [open [file join $dir ngspice.log] r]
    foreach line [split [read $chan] \n] {
        if {[regexp {^\s*(power_mw)\s*=\s*(\S+)} $line -> name value]} { puts "$name = $value" }
    }
    close $chan
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec [info nameofexecutable] [file join $root benches $post] 2>@ stderr} out]} {
        puts stderr "single: $post failed: $out"
        exit 1
    }
    puts $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::single::main [lindex $::argv 0]
}
