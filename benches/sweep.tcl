# benlat datasheet sweep: impulse runs at the codes of a list, each with its own input sample,
# quiet stretch and length, and their centre and bandwidth errors and largest OTA excursion.
# Usage: tclsh benches/sweep.tcl LIST  (a signoff command bench; LIST holds "beta alpha amp"
# lines, # starts a comment)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches topcode.tcl]

namespace eval ::sweep {
    # Samples read at each code: the response falls as the largest pole magnitude of A(z)
    # to the nth, and the figures need it within about 1e-4 of its start (64 up to alpha 12,
    # 256 at alpha 15).
    variable floor 1.2e-4
    variable shortest 64
    variable longest 256
    # clr's release in clocks: late enough that the power-up's ringing of the outer section
    # is gone before Q starts, which code -63 carries into G and Q some five times larger
    variable clear 12
    # Clocks from clr's release to the input sample. The loop rings from clr's state to its
    # offset state with the code's poles, and what is left runs through the baseline and
    # the response. A run at alpha 14 with 52 clocks, which leave 3.1e-2 of the ringing
    # (the largest state, measure::ring_clocks), still rang by 0.2 mV at its input sample,
    # 8 % of its response (doc/failures/sweep-settle.rst); at code +63 the centre read
    # 0.73 % off with 2.1e-2 left and 0.01 % off with 1.9e-3 (doc/design.rst, Simulation).
    # So every state must be down to 1e-4 of its size at the release by the first baseline
    # sample, which would leave that alpha-14 run about 0.03 % of its response, and the
    # stretch is never shorter than the lattice bench's 37.
    variable residue 1e-4
}

# Largest pole magnitude of the code's A(z).
proc ::sweep::radius {beta alpha} {
    return [measure::pole_radius [expr {$beta / 64.0}] [expr {$alpha / 16.0}]]
}

proc ::sweep::samples {beta alpha} {
    variable floor
    variable shortest
    variable longest
    set radius [radius $beta $alpha]
    if {$radius <= 0.0} { return $shortest }
    if {$radius >= 1.0} { error "sweep: code $beta $alpha has a pole on the unit circle" }
    set n [expr {int(ceil(log($floor) / log($radius)))}]
    return [expr {min($longest, max($shortest, $n))}]
}

# Clocks from clr's release to the input sample, by the quiet stretch's rule above.
proc ::sweep::quiet {beta alpha} {
    variable residue
    set least [expr {$measure::settle - $measure::clear}]
    set n [measure::ring_clocks [expr {$beta / 64.0}] [expr {$alpha / 16.0}] $residue]
    return [expr {max($least, $n + $measure::baseline)}]
}

# The top-code bench's timing for one code: its settle (the input sample's clock) and length.
proc ::sweep::use {beta alpha} {
    variable clear
    set ::topcode::settle [expr {$clear + [quiet $beta $alpha]}]
    set ::topcode::length [samples $beta $alpha]
}

# "beta alpha amp" lines; returns a list of {beta alpha amp}.
proc ::sweep::read_list {path} {
    if {![file readable $path]} { error "sweep: no list $path" }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set runs {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {} || [string match "#*" $line]} continue
        if {[llength $line] != 3} { error "sweep: '$line' is not 'beta alpha amp'" }
        lassign $line beta alpha amp
        if {![string is integer -strict $beta] || ![string is integer -strict $alpha]
            || ![string is double -strict $amp] || $amp <= 0} {
            error "sweep: '$line' is not 'beta alpha amp'"
        }
        lappend runs [list $beta $alpha $amp]
    }
    if {![llength $runs]} { error "sweep: $path lists no run" }
    return $runs
}

# One line a run: its errors against the ideal transfer of the code, or why it has none.
proc ::sweep::line {beta alpha amp r} {
    set head [format "note: beta %3d alpha %2d input %6.1f mV" $beta $alpha [expr {$amp * 1e3}]]
    if {[dict exists $r failed]} { return "$head: no figures, [dict get $r failed]" }
    set swing [format "largest excursion %.3f V at %s" [dict get $r swing] [dict get $r at]]
    if {[dict exists $r invalid]} { return "$head: $swing; does not count, [dict get $r invalid]" }
    set response [dict get $r response]
    set w0 [measure::ideal_w0 [expr {$beta / 64.0}]]
    set wb [measure::ideal_wb [expr {$alpha / 16.0}]]
    set f0 [expr {([dict get $response f0] - $w0) / $w0 * 100.0}]
    set bw [expr {([dict get $response wb] - $wb) / $wb * 100.0}]
    return [format "%s: centre %+.3f%%, bandwidth %+.3f%%, gain %+.3f dB, %s" $head $f0 $bw \
        [measure::db [dict get $response gain]] $swing]
}

proc ::sweep::main {list} {
    global root
    lassign [runner::settings] header netlist top corner command
    set runs [read_list $list]
    set decks {}
    set dirs {}
    foreach run $runs {
        lassign $run beta alpha amp
        use $beta $alpha
        set dir [file join $top [::topcode::name $beta $alpha]]
        lappend decks "$beta $alpha" $dir [::topcode::deck $beta $alpha $amp $header $netlist $root $corner $::sweep::clear]
        lappend dirs $dir
        dict set clocks "$beta $alpha" [runner::clocks [::topcode::stop_time] $measure::period]
    }
    set result [runner::run_decks sweep $decks $netlist $command $clocks]
    if {[llength [dict get $result decks]]} {
        foreach line [dict get $result decks] { puts stderr $line }
        exit 1
    }
    # A run that failed or can't be measured is listed as such; the others stand.
    set worst 0.0
    set bad 0
    foreach run $runs dir $dirs {
        lassign $run beta alpha amp
        use $beta $alpha
        if {[dict exists $result runs "$beta $alpha"]} {
            set r [dict create failed [dict get $result runs "$beta $alpha"]]
            incr bad
        } elseif {[catch {::topcode::measure_run [file join $dir wave.txt] $amp $::sweep::clear} r]} {
            set r [dict create failed "can't be measured: $r"]
            incr bad
        } else {
            set worst [expr {max($worst, [dict get $r swing])}]
        }
        puts [line $beta $alpha $amp $r]
    }
    puts [format "swing_v = %.4f" $worst]
    puts "failed_runs = $bad"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::sweep::main [lindex $::argv 0]
}
