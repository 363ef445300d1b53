#!/usr/bin/env tclsh
# Bandpass and notch magnitude of the lattice's tt impulse runs, with the ideal transfer of
# each code, as doc/plots/response_tt.png.
# Usage: tclsh doc/plots/response.tcl RUNFOLDER [RUN], RUN naming the run in the title
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib measure.tcl]

set folder [lindex $argv 0]
set run_name [lindex $argv 1]
if {$run_name eq {}} { set run_name "run unnamed" }
set runs {{-32 12} {0 12} {48 12}}
set data [file join $root build plots]
file mkdir $data

# ideal |(1 -+ A)/2| of the one-multiplier lattice at w
proc ideal {beta alpha w sign} {
    set c1 [expr {cos($w)}]
    set s1 [expr {-sin($w)}]
    set c2 [expr {cos(2 * $w)}]
    set s2 [expr {-sin(2 * $w)}]
    set b [expr {$beta * (1 + $alpha)}]
    set nr [expr {$alpha - $b * $c1 + $c2}]
    set ni [expr {-$b * $s1 + $s2}]
    set dr [expr {1 - $b * $c1 + $alpha * $c2}]
    set di [expr {-$b * $s1 + $alpha * $s2}]
    set d2 [expr {$dr * $dr + $di * $di}]
    set ar [expr {($nr * $dr + $ni * $di) / $d2}]
    set ai [expr {($ni * $dr - $nr * $di) / $d2}]
    return [expr {hypot(1 + $sign * $ar, $sign * $ai) / 2.0}]
}

set plots {}
foreach run $runs {
    lassign $run beta alpha
    set wave [file join $folder [format "run_%s_%d" [string map {- m} $beta] $alpha] wave.txt]
    set imp [measure::impulse [measure::sample [measure::read_wave $wave]] [measure::step_time]]
    set out [open [file join $data r_${beta}_${alpha}.txt] w]
    for {set i 1} {$i < 400} {incr i} {
        set w [expr {$i * acos(-1) / 400.0}]
        puts $out [format "%.5f %.3f %.3f %.3f %.3f" [expr {$w / acos(-1)}] \
            [measure::db [measure::magnitude [dict get $imp bp] $w]] \
            [measure::db [measure::magnitude [dict get $imp notch] $w]] \
            [measure::db [ideal [expr {$beta / 64.0}] [expr {$alpha / 16.0}] $w -1]] \
            [measure::db [ideal [expr {$beta / 64.0}] [expr {$alpha / 16.0}] $w 1]]]
    }
    close $out
    lappend plots [list [file join $data r_${beta}_${alpha}.txt] "beta $beta/64"]
}

set gp [open [file join $data response.gp] w]
puts $gp "set terminal pngcairo size 720,420 font ',10'"
puts $gp "set output '[file join $root doc plots response_tt.png]'"
puts $gp "set xlabel 'frequency (x fs/2)'"
puts $gp "set ylabel 'magnitude (dB)'"
puts $gp "set yrange \[-60:5\]"
puts $gp "set key bottom right"
puts $gp "set title \"benlat at tt, alpha = 12/16: transistor runs (lines), ideal transfer (dots)\\n$run_name\""
set items {}
foreach p $plots colour {#1f77b4 #d62728 #2ca02c} {
    lassign $p file label
    lappend items "'$file' using 1:2 with lines lw 2 lc rgb '$colour' title 'bandpass, $label'"
    lappend items "'$file' using 1:3 with lines lw 1 dt 2 lc rgb '$colour' title 'notch, $label'"
    lappend items "'$file' using 1:4 with dots lc rgb 'black' notitle"
    lappend items "'$file' using 1:5 with dots lc rgb 'black' notitle"
}
puts $gp "plot [join $items {, }]"
close $gp
exec gnuplot [file join $data response.gp]
puts "wrote doc/plots/response_tt.png"
