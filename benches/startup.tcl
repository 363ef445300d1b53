# Bias start-up time after the supply ramp, one ngspice run per ramp.

# Expected supply current of the bias and eight OTAs (A), from the design's own runs
set expected {tt 490e-6 slow_cold 360e-6 fast_hot 690e-6}
set low 0.5
set high 1.6

proc fail {message} {
    puts stderr "startup: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
# A crossing of the ranges takes the sign-off corner of its own process: the window is
# wide enough for its other supply and temperature, and still far from a dead bias.
set corner $env(SIGNOFF_CORNER)
if {![dict exists $expected $corner] && [info exists env(SIGNOFF_PROCESS)]} {
    set corner [dict get {tt tt ss slow_cold ff fast_hot} $env(SIGNOFF_PROCESS)]
}
if {![dict exists $expected $corner]} { fail "no expected current for corner $env(SIGNOFF_CORNER)" }
set design [dict get $expected $corner]

set source [open [file join [file dirname [info script]] startup.sp]]
set template [read $source]
close $source

foreach {label ramp} {ramp_1us 1e-6 ramp_1ms 1e-3} {
    set folder [file join $env(SIGNOFF_DIR) $label]
    file mkdir $folder
    file delete -force [file join $folder current.txt] [file join $folder run.log]
    set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @RAMP@ $ramp @STOP@ [expr {$ramp + 60e-6}]] $template]
    set out [open [file join $folder startup.sp] w]
    puts $out $deck
    close $out

    # ngspice writes current.txt in its working folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b startup.sp >& run.log}]
    cd $here
    set logfile [open [file join $folder run.log]]
    set log [read $logfile]
    close $logfile
    if {$status} { fail "$label: ngspice exited with an error, see [file join $folder run.log]" }
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*|timestep too small.*|.*aborted.*|.*failed!.*} $log bad]} {
        fail "$label: [string trim $bad]"
    }

    # time and current, after the supply has reached its value
    set times {}
    set currents {}
    set data [open [file join $folder current.txt]]
    while {[gets $data line] >= 0} {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            fail "$label: unreadable line in current.txt: $line"
        }
        lassign $line time current
        if {$time >= $ramp} {
            lappend times $time
            lappend currents $current
        }
    }
    close $data
    if {[llength $times] < 20} { fail "$label: [llength $times] samples after the ramp" }

    # final current: mean of the last 10 us
    set stop [lindex $times end]
    set sum 0.0
    set count 0
    foreach time $times current $currents {
        if {$time >= $stop - 10e-6} {
            set sum [expr {$sum + $current}]
            incr count
        }
    }
    set final [expr {$sum / $count}]

    # last time outside 5% of the final current
    set settled 0.0
    foreach time $times current $currents {
        if {abs($current - $final) > 0.05 * abs($final)} { set settled [expr {($time - $ramp) * 1e6}] }
    }
    set ratio [expr {$final / $design}]
    puts stderr [format "startup: %s final %.1f uA (%.2f of design), settled %.2f us" $label [expr {$final * 1e6}] $ratio $settled]
    if {$ratio < $low || $ratio > $high} { set settled 1000 }
    puts [format "time_us = %.3f" $settled]
}
