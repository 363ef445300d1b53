# Writes runs/sweep_codes.txt, the datasheet sweep's runs, from the model's code table: every
# 8th beta code and +57 to +63 at alpha 12, every alpha code at beta 0, each with an input
# sample of 100 mV or half the code's largest input, whichever is less, and the carrier
# code's tone at its largest input.
# Usage: tclsh runs/sweep_codes.tcl  (from the project's root)
set table doc/code_table.rst
set chan [open $table r]
set lines [split [read $chan] \n]
close $chan

# largest input (mV) by "beta alpha", from the table's two csv sections
set section {}
set largest [dict create]
foreach line $lines {
    if {[string match "Beta codes at alpha code 12*" $line]} { set section beta }
    if {[string match "Alpha codes at beta code 0*" $line]} { set section alpha }
    if {[string match "Carrier code*" $line]} { set section carrier }
    set fields [split [string trim $line] ,]
    if {$section eq "carrier" && [llength $fields] == 6 && [string is integer -strict [lindex $fields 0]]} {
        set carrier [lmap field [lrange $fields 0 1] {string trim $field}]
        set input [string trim [lindex $fields 4]]
        if {![string is double -strict $input]} { error "$table: no largest input in '$line'" }
        dict set largest "carrier $carrier" $input
        continue
    }
    if {$section eq {} || [llength $fields] != 7 || ![string is integer -strict [lindex $fields 0]]} continue
    set code [lindex $fields 0]
    set input [string trim [lindex $fields 5]]
    if {![string is double -strict $input]} { error "$table: no largest input in '$line'" }
    dict set largest [expr {$section eq "beta" ? "$code 12" : "0 $code"}] $input
}

set runs {}
for {set beta -56} {$beta <= 56} {incr beta 8} { lappend runs "$beta 12" }
lappend runs "-63 12"
for {set beta 57} {$beta <= 63} {incr beta} { lappend runs "$beta 12" }
for {set alpha 0} {$alpha <= 15} {incr alpha} {
    if {$alpha != 12} { lappend runs "0 $alpha" }
}

set out [open runs/sweep_codes.txt w]
puts $out "# made by tclsh runs/sweep_codes.tcl from $table; do not edit"
puts $out "# beta code, alpha code, input sample (V)"
foreach run $runs {
    if {![dict exists $largest $run]} { error "$table has no row for code $run" }
    set amp [expr {min(0.1, 0.5e-3 * [dict get $largest $run])}]
    puts $out "$run [format %.4g $amp]"
}
if {![dict exists $largest "carrier -32 15"]} { error "$table has no row for the carrier code" }
puts $out "carrier -32 15 [format %.4g [expr {1e-3 * [dict get $largest {carrier -32 15}]}]]"
close $out
