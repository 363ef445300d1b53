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
    # The carrier run: a sine at the code's centre from the lattice bench's settle count on,
    # read over a whole number of its periods once the response's start has fallen to 1e-3
    # of itself (0.01 dB), with the lattice's free ringing (measure::ring_clocks).
    variable tone_start 40
    variable tone_left 1e-3
    variable tone_len 63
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

# The carrier run's tone: its frequency (Hz), its bin in tone_len samples, the window's first
# sample (clocks) and the run's stop (s).
proc ::sweep::tone {beta alpha} {
    variable tone_start
    variable tone_left
    variable tone_len
    set pi [expr {acos(-1.0)}]
    set cycles [expr {[measure::ideal_w0 [expr {$beta / 64.0}]] / (2.0 * $pi)}]
    set bin [expr {round($cycles * $tone_len)}]
    if {abs($cycles * $tone_len - $bin) > 1e-9 || $bin == 0} {
        error "sweep: the centre of code $beta is not a whole number of periods in $tone_len samples"
    }
    set window [expr {$tone_start + [measure::ring_clocks [expr {$beta / 64.0}] [expr {$alpha / 16.0}] $tone_left]}]
    set stop [expr {($window + $tone_len + 2) * $measure::period}]
    return [list [expr {$cycles / $measure::period}] $bin $window $stop]
}

# The carrier run's deck: the tone bench body at the code, with clr released at clear.
proc ::sweep::tone_deck {beta alpha amp header netlist root corner} {
    variable clear
    variable tone_start
    lassign [tone $beta $alpha] frequency - - stop
    return [join [list \
        "* benlat carrier at code $beta, alpha code $alpha, tone of $amp V, corner $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [runner::bits $beta $alpha] \
        ".param amp=$amp ftone=[format %.10g $frequency]" \
        ".param tmax=[lindex $::runner::steps 0]" \
        ".param tclear=[format %.10g [expr {$clear * $measure::period}]]" \
        ".param tstart=[format %.10g [expr {$tone_start * $measure::period}]]" \
        ".param tstop=[format %.10g $stop]" \
        ".include \"[file join $root benches tone.sp]\"" \
        ".end"] \n]\n
}

# The carrier run's figures: the bandpass gain at the tone and the largest OTA excursion.
proc ::sweep::tone_run {path beta alpha amp} {
    variable clear
    variable tone_len
    lassign [tone $beta $alpha] - bin window
    set columns {p1 p2 vin vref}
    foreach {output phase} $::topcode::outputs { lappend columns [lindex $output 0] }
    set wave [measure::read_wave $path [lsort -unique $columns]]
    lassign [::topcode::swing $wave $clear] worst where
    set s [measure::sample $wave]
    set k0 [expr {[lsearch -sorted -real -bisect [dict get $s t] [expr {$window * $measure::period}]] + 1}]
    set have [expr {[llength [dict get $s t]] - $k0}]
    if {$have < $tone_len} { measure::fail FILE "only $have samples from clock $window on; $tone_len needed" }
    lassign [measure::tone $s $k0 $tone_len $bin $amp] ax ab
    return [dict create swing $worst at $where input $ax gain [expr {$ab / $ax}]]
}

# "beta alpha amp" lines for impulse runs and "carrier beta alpha amp" for the carrier run;
# returns a list of {kind beta alpha amp}, kind impulse or carrier.
proc ::sweep::read_list {path} {
    if {![file readable $path]} { error "sweep: no list $path" }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set runs {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {} || [string match "#*" $line]} continue
        set kind impulse
        if {[lindex $line 0] eq "carrier"} { set kind carrier; set line [lrange $line 1 end] }
        if {[llength $line] != 3} { error "sweep: '$line' is not 'beta alpha amp'" }
        lassign $line beta alpha amp
        if {![string is integer -strict $beta] || ![string is integer -strict $alpha]
            || ![string is double -strict $amp] || $amp <= 0} {
            error "sweep: '$line' is not 'beta alpha amp'"
        }
        lappend runs [list $kind $beta $alpha $amp]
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

# Figures of one finished run of either kind.
proc ::sweep::measure_run {kind path beta alpha amp} {
    variable clear
    if {$kind eq "carrier"} { return [tone_run $path $beta $alpha $amp] }
    use $beta $alpha
    return [::topcode::measure_run $path $amp $clear]
}

# The carrier run's line.
proc ::sweep::tone_line {beta alpha amp r} {
    set head [format "note: carrier at code %d alpha %d, tone of %.1f mV" $beta $alpha [expr {$amp * 1e3}]]
    if {[dict exists $r failed]} { return "$head: no figures, [dict get $r failed]" }
    return [format "%s: bandpass gain at the tone %+.3f dB, largest excursion %.3f V at %s" $head \
        [measure::db [dict get $r gain]] [dict get $r swing] [dict get $r at]]
}

proc ::sweep::main {list} {
    global root
    lassign [runner::settings] header netlist top corner command
    set runs [read_list $list]
    set decks {}
    set dirs {}
    foreach run $runs {
        lassign $run kind beta alpha amp
        set label "$kind $beta $alpha"
        if {$kind eq "carrier"} {
            set dir [file join $top carrier_[::topcode::name $beta $alpha]]
            lappend decks $label $dir [tone_deck $beta $alpha $amp $header $netlist $root $corner]
            set stop [lindex [tone $beta $alpha] 3]
        } else {
            use $beta $alpha
            set dir [file join $top [::topcode::name $beta $alpha]]
            lappend decks $label $dir [::topcode::deck $beta $alpha $amp $header $netlist $root $corner $::sweep::clear]
            set stop [::topcode::stop_time]
        }
        lappend dirs $dir
        dict set clocks $label [runner::clocks $stop $measure::period]
    }
    set result [runner::run_decks sweep $decks $netlist $command $clocks]
    if {[llength [dict get $result decks]]} {
        foreach line [dict get $result decks] { puts stderr $line }
        exit 1
    }
    # A run that failed or can't be measured is listed as such; the others stand.
    # The carrier run sits at its largest input, where the model puts a stage at 0.8 V, so
    # its excursion is a figure of its own and not part of swing_v.
    set worst 0.0
    set bad 0
    set carrier {}
    foreach run $runs dir $dirs {
        lassign $run kind beta alpha amp
        set label "$kind $beta $alpha"
        set wave [file join $dir wave.txt]
        if {[dict exists $result runs $label]} {
            set r [dict create failed [dict get $result runs $label]]
            incr bad
        } elseif {[catch {measure_run $kind $wave $beta $alpha $amp} r]} {
            set r [dict create failed "can't be measured: $r"]
            incr bad
        } elseif {$kind eq "carrier"} {
            set carrier $r
        } else {
            set worst [expr {max($worst, [dict get $r swing])}]
        }
        if {$kind eq "carrier"} {
            puts [tone_line $beta $alpha $amp $r]
        } else {
            puts [line $beta $alpha $amp $r]
        }
    }
    puts [format "swing_v = %.4f" $worst]
    puts "failed_runs = $bad"
    if {$carrier ne {}} {
        puts [format "carrier_gain_db = %.4f" [measure::db [dict get $carrier gain]]]
        puts [format "carrier_swing_v = %.4f" [dict get $carrier swing]]
    } elseif {[lsearch -index 0 $runs carrier] >= 0} {
        puts "carrier_gain_db = nan"
        puts "carrier_swing_v = nan"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::sweep::main [lindex $::argv 0]
}
