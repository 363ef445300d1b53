# Where the notch depth goes: the model's notch at beta 0, alpha 12 with the OTA gains of a
# parameter file, with every gain raised to 1e9, with one stage at a time left at its own
# gain, and with the gains of S and Q set to a few values.
# Usage: tclsh model/notch_trace.tcl PARAMETERS  (from the project's root)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model code_table.tcl]

namespace eval ::trace {
    variable stages {D I G Q S V BP N}
    variable ideal 1e9
    variable gains {8000 10000 13000 17000 25000 28500}
}

proc ::trace::line {what parameters dir} {
    set r [::table::responses $parameters 0 12 $dir]
    set response [measure::response [dict get $r bp] [dict get $r notch]]
    return [format "%-34s notch %6.2f dB, centre %+.3f %%, bandwidth %+.2f %%" $what \
        [dict get $response depth_db] \
        [expr {([dict get $response f0] / [measure::ideal_w0 0.0] - 1.0) * 100.0}] \
        [expr {([dict get $response wb] / [measure::ideal_wb 0.75] - 1.0) * 100.0}]]
}

proc ::trace::main {source} {
    variable stages
    variable ideal
    variable gains
    global root
    set dir [file join $root build model notch_trace]
    lassign [::table::read_parameters $source] parameters
    puts "# model notch at beta 0, alpha 12 from $source"
    puts [line "gains as given" $parameters $dir]
    set all $parameters
    foreach stage $stages { dict set all GAIN_$stage $ideal }
    puts [line "every gain $ideal" $all $dir]
    foreach stage $stages {
        set one $all
        dict set one GAIN_$stage [dict get $parameters GAIN_$stage]
        puts [line "only $stage at its gain" $one $dir]
    }
    foreach gain $gains {
        set raised $parameters
        dict set raised GAIN_S $gain
        dict set raised GAIN_Q $gain
        puts [line "S and Q at $gain" $raised $dir]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} { puts stderr "usage: tclsh model/notch_trace.tcl PARAMETERS"; exit 1 }
    ::trace::main [lindex $::argv 0]
}
