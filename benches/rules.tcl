# LU.b and wide-metal spacing on the drawn beta stage: tclsh benches/rules.tcl [LAYOUT [TOP]]

set layout [expr {$argc > 0 ? [lindex $argv 0] : "build/layout/bl_beta.gds"}]
set top [expr {$argc > 1 ? [lindex $argv 1] : "bl_beta"}]

proc fail {message} {
    puts stderr "rules: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_NETLIST PYTHON_EXE} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
if {![file isfile $layout]} { fail "no layout $layout" }

# The netlist that signoff simulates must hold the cell measured here.
if {[catch {open $env(SIGNOFF_NETLIST)} chan]} { fail "can't read SIGNOFF_NETLIST: $chan" }
set netlist [read $chan]
close $chan
set defined [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $netlist]
if {[lsearch -exact [lmap {- name} $defined {string tolower $name}] [string tolower $top]] < 0} {
    fail "$env(SIGNOFF_NETLIST) defines no subcircuit $top"
}

set script [file join [file dirname [file normalize [info script]]] .. layout rules check_rules.py]
set errors [file join $env(SIGNOFF_DIR) rules.err]
set status [catch {exec $env(PYTHON_EXE) $script $layout --top $top 2> $errors} out]
set log [open [file join $env(SIGNOFF_DIR) rules.log] w]
puts $log $out
close $log
if {$status} {
    set chan [open $errors]
    set why [string trim [read $chan]]
    close $chan
    fail "check_rules.py failed on $layout: [lindex [split $why \n] end]"
}

# Every line is a violation or one of the two figures, each figure exactly once.
set figures {}
set violations {}
foreach line [split [string trim $out] \n] {
    if {[regexp {^(lu_b_violations|metal_space_violations) = (\d+)$} $line -> name value]} {
        if {[dict exists $figures $name]} { fail "$name printed twice" }
        dict set figures $name $value
    } elseif {[regexp {^\S+ \S+ at -?[\d.]+ -?[\d.]+ um: } $line]} {
        lappend violations $line
    } else {
        fail "unreadable line from check_rules.py: $line"
    }
}
foreach name {lu_b_violations metal_space_violations} {
    if {![dict exists $figures $name]} { fail "no $name from check_rules.py" }
}

set counted [dict get $figures lu_b_violations]
incr counted [dict get $figures metal_space_violations]
if {$counted != [llength $violations]} { fail "$counted violations counted, [llength $violations] listed" }

foreach line $violations { puts $line }
foreach name {lu_b_violations metal_space_violations} { puts "$name = [dict get $figures $name]" }
