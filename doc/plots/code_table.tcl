#!/usr/bin/env tclsh
# The model's code table (doc/code_table.rst) as doc/plots/code_table.png: centre error of
# every beta code at alpha 12 and bandwidth error of every alpha code at beta 0, with each
# code's largest input, and the transistor sweep's codes (runs/sweeps.txt) beside them.
# Usage: tclsh doc/plots/code_table.tcl
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set data [file join $root build plots]
file mkdir $data

set chan [open [file join $root doc code_table.rst] r]
set lines [split [read $chan] \n]
close $chan
set section {}
set files [dict create beta [open [file join $data beta.txt] w] alpha [open [file join $data alpha.txt] w]]
set rows 0
foreach line $lines {
    if {[string match "Beta codes at alpha code 12*" $line]} { set section beta }
    if {[string match "Alpha codes at beta code 0*" $line]} { set section alpha }
    set fields [lmap field [split [string trim $line] ,] {string trim $field}]
    if {$section eq {} || [llength $fields] != 7 || ![string is integer -strict [lindex $fields 0]]} continue
    lassign $fields code ideal measured error other input stage
    if {![string is double -strict $error] || ![string is double -strict $input]} {
        error "doc/code_table.rst: can't read '$line'"
    }
    puts [dict get $files $section] "$code $error $input"
    incr rows
}
dict for {name chan} $files { close $chan }
if {$rows != 144} { error "doc/code_table.rst: $rows rows, not 128 beta and 16 alpha codes" }

# the transistor sweep's impulse runs (make sweeps), beside the model
set chan [open [file join $root runs sweeps.txt] r]
set lines [split [read $chan] \n]
close $chan
set sweep [dict create beta [open [file join $data sweep_beta.txt] w] alpha [open [file join $data sweep_alpha.txt] w]]
set points 0
foreach line $lines {
    if {![regexp {^note: beta +(-?[0-9]+) alpha +([0-9]+) input .*: centre ([-+0-9.]+)%, bandwidth ([-+0-9.]+)%} $line -> beta alpha centre bandwidth]} continue
    if {$alpha == 12} { puts [dict get $sweep beta] "$beta $centre"; incr points }
    if {$beta == 0} { puts [dict get $sweep alpha] "$alpha $bandwidth"; incr points }
}
dict for {name chan} $sweep { close $chan }
if {$points == 0} { error "runs/sweeps.txt holds no impulse run" }

set gp [open [file join $data code_table.gp] w]
puts $gp "set terminal pngcairo size 720,520 font ',10'"
puts $gp "set output '[file join $root doc plots code_table.png]'"
puts $gp "set termoption noenhanced"
puts $gp "set multiplot layout 2,1 title 'benlat code table: the model at tt (doc/code_table.rst) and the transistor sweep (runs/sweeps.txt)'"
puts $gp "set grid"
puts $gp "set key top left"
puts $gp "set y2tics"
puts $gp "set ytics nomirror"
puts $gp "set logscale y2"
puts $gp "set y2label 'largest input (mV)'"
puts $gp "set xlabel 'beta code (alpha code 12)'"
puts $gp "set ylabel 'centre error (%)'"
puts $gp "set xrange \[-64:63\]"
puts $gp "set yrange \[-2:1\]"
puts $gp "plot '[file join $data beta.txt]' using 1:2 with linespoints pt 7 ps 0.4 title 'centre error (model)', '' using 1:3 axes x1y2 with lines dt 2 title 'largest input (model)', '[file join $data sweep_beta.txt]' using 1:2 with points pt 6 ps 1.0 title 'centre error (transistors)'"
puts $gp "set xlabel 'alpha code (beta code 0)'"
puts $gp "set ylabel 'bandwidth error (%)'"
puts $gp "set xrange \[0:15\]"
puts $gp "set yrange \[-1:5\]"
puts $gp "plot '[file join $data alpha.txt]' using 1:2 with linespoints pt 7 ps 0.6 title 'bandwidth error (model)', '' using 1:3 axes x1y2 with lines dt 2 title 'largest input (model)', '[file join $data sweep_alpha.txt]' using 1:2 with points pt 6 ps 1.0 title 'bandwidth error (transistors)'"
puts $gp "unset multiplot"
close $gp
exec gnuplot [file join $data code_table.gp]
puts "wrote doc/plots/code_table.png"
