# The datasheet sweep's own parts: lengths, its list and its lines.
source [file join $root benches sweep.tcl]

# The top-code bench's own timing, which the tests that take a code's put back.
set ::topcode_timing [list $::topcode::settle $::topcode::length]
proc restore_topcode {} { lassign $::topcode_timing ::topcode::settle ::topcode::length }

test sweep_samples_by_code {
    check {[::sweep::samples 0 0] == 64} "alpha 0: [::sweep::samples 0 0]"
    check {[::sweep::samples 0 12] == 64} "alpha 12: [::sweep::samples 0 12]"
    check {[::sweep::samples 0 14] == 136} "alpha 14: [::sweep::samples 0 14]"
    check {[::sweep::samples 0 15] == 256} "alpha 15: [::sweep::samples 0 15]"
    check {[::sweep::samples 63 12] == 64} "code +63: [::sweep::samples 63 12]"
}

# The poles of A(z): a complex pair at sqrt(alpha), a real pair with one pole further out,
# and in both cases the exact lattice's impulse response falls by that radius a sample.
test pole_radius_of_the_allpass {
    check_close [measure::pole_radius 0.0 0.75] [expr {sqrt(0.75)}] 1e-12 "beta 0, alpha 0.75"
    check_close [measure::pole_radius -0.984375 0.75] [expr {sqrt(0.75)}] 1e-12 "beta -63/64, alpha 0.75"
    check_close [measure::pole_radius 0.5 0.0] 0.5 1e-12 "beta 0.5, alpha 0"
    check_close [measure::pole_radius -0.5 0.0] 0.5 1e-12 "beta -0.5, alpha 0"
    check_close [measure::pole_radius 0.0 0.0] 0.0 1e-12 "beta 0, alpha 0"
    # z^2 - 1.125 z + 0.25: roots 0.8202 and 0.3048
    set r [measure::pole_radius 0.9 0.25]
    check_close $r [expr {(1.125 + sqrt(1.125 * 1.125 - 1.0)) / 2}] 1e-12 "beta 0.9, alpha 0.25"
    check_close [expr {$r * $r - 1.125 * $r + 0.25}] 0.0 1e-12 "a root"
    check_close [measure::pole_radius -1.0 0.75] 1.0 1e-12 "beta -1 on the unit circle"
    foreach {beta alpha} {0.0 0.75 0.0 0.875 0.75 0.3125 0.9 0.25 -0.9 0.25 0.5 0.0} {
        set x [concat 1.0 [lrepeat 159 0.0]]
        lassign [::cases::lattice $beta $alpha $x] bp -
        set early 0.0
        set late 0.0
        foreach v [lrange $bp 40 79] { set early [expr {$early + $v * $v}] }
        foreach v [lrange $bp 120 159] { set late [expr {$late + $v * $v}] }
        set r [measure::pole_radius $beta $alpha]
        if {$r == 0.0} {
            check {$early < 1e-30} "beta $beta alpha $alpha rings on: $early"
            continue
        }
        check_close [expr {pow($late / $early, 1.0 / 160)}] $r [expr {0.02 * $r}] "decay of beta $beta alpha $alpha"
    }
}

# The lattice left to itself, as the signal flow writes it (x = 0): the largest state after
# n clocks from each unit state, summed over the two.
proc free_ring {beta alpha n} {
    set worst {0.0 0.0}
    foreach start {{1.0 0.0} {0.0 1.0}} {
        lassign $start p q
        for {set k 0} {$k < $n} {incr k} {
            set e1 [expr {-$beta * ($p - $q)}]
            set s2 [expr {$q + $e1}]
            set q [expr {$p + $e1}]
            set p [expr {-$alpha * $s2}]
        }
        set worst [list [expr {[lindex $worst 0] + abs($p)}] [expr {[lindex $worst 1] + abs($q)}]]
    }
    return [tcl::mathfunc::max {*}$worst]
}

# The stretch before the input sample leaves at most 1e-4 of clr's ringing at the first
# baseline sample, with no clock to spare, and never fewer clocks than the lattice bench's.
test sweep_quiet_follows_the_ringing {
    set least [expr {$measure::settle - $measure::clear}]
    check {$least == 37} "least $least"
    foreach {beta alpha want} {0 14 146 0 12 74 63 12 91 -63 12 92 56 12 79 0 15 294 0 9 42 0 4 37 0 0 37} {
        set n [::sweep::quiet $beta $alpha]
        check {$n == $want} "code $beta $alpha: $n quiet clocks, not $want"
        if {$n > $least} {
            set b [expr {$beta / 64.0}]
            set a [expr {$alpha / 16.0}]
            set left [expr {$n - $measure::baseline}]
            check {[free_ring $b $a $left] <= 1e-4} "code $beta $alpha leaves [free_ring $b $a $left]"
            check {[free_ring $b $a [expr {$left - 1}]] > 1e-4} "code $beta $alpha has a clock to spare"
            # and it stays there
            for {set k $left} {$k < $left + 200} {incr k 7} {
                check {[free_ring $b $a $k] <= 1e-4} "code $beta $alpha rings up again at $k: [free_ring $b $a $k]"
            }
        }
    }
    # Near beta = 1 the state grows first; at beta 0 it only falls.
    check {[free_ring [expr {-63 / 64.0}] 0.75 3] > 4.0} "growth at code -63: [free_ring [expr {-63 / 64.0}] 0.75 3]"
    check {[free_ring 0.0 0.75 3] < 1.0} "at beta 0: [free_ring 0.0 0.75 3]"
    # The run that rang through its sample: alpha 14 with 52 clocks left 3 % of the ringing.
    check_close [free_ring 0.0 0.875 52] 0.031 0.001 "alpha 14 after 52 clocks"
    check_error {::sweep::quiet -64 12} {MEASURE BENCH} {never settles}
}

# A deck's clr, step and stop follow its code: at alpha 14, 146 quiet clocks after clr's
# release at 12, the input sample at 158, then 136 samples, the next p1 edge and a spare.
test sweep_deck_timing {
    ::sweep::use 0 14
    set text [::topcode::deck 0 14 0.027 /h/header.spice /h/cells.spice /p tt $::sweep::clear]
    check {[regexp -line {^\.param tclear=1\.2e-05$} $text]} "clr: $text"
    check {[regexp -line {^\.param tstep=0\.00015775$} $text]} "step: $text"
    check {[regexp -line {^\.param tstop=0\.000296$} $text]} "stop: $text"
    ::sweep::use 0 12
    set text [::topcode::deck 0 12 0.05 /h/header.spice /h/cells.spice /p tt $::sweep::clear]
    check {[regexp -line {^\.param tstep=8\.575e-05$} $text]} "step at alpha 12: $text"
    check {[regexp -line {^\.param tstop=0\.000152$} $text]} "stop at alpha 12: $text"
    restore_topcode
}

# A case of the top-code bench's columns: an impulse case with every OTA output at vref.
proc sweep_case {path beta alpha settle n} {
    ::cases::impulse $path.lat [expr {$beta / 64.0}] [expr {$alpha / 16.0}] $settle $n
    set lines [split [string trim [read_file $path.lat]] \n]
    set out [list "[lindex $lines 0] dout iout gout qout sout vout"]
    foreach line [lrange $lines 1 end] {
        set vref [lindex $line end]
        lappend out "$line [string repeat "$vref " 5]$vref"
    }
    ::cases::write $path [join $out \n]\n
}

# The run is measured where its deck put the sample: a case with the input sample at the
# code's settle is read, and the same case read at the old fixed settle of 64 fails.
test sweep_measures_at_its_settle {
    set dir [scratch sweep_settle]
    ::sweep::use 0 14
    sweep_case $dir/wave.txt 0 14 $::topcode::settle $::topcode::length
    set r [::topcode::measure_run $dir/wave.txt 0.1 $::sweep::clear]
    check {[dict exists $r response]} "no response: $r"
    check_close [dict get $r response f0] [expr {acos(0.0)}] 1e-5 "centre"
    check_close [dict get $r response wb] [measure::ideal_wb 0.875] [expr {1e-3 * [measure::ideal_wb 0.875]}] "bandwidth"
    set ::topcode::settle 64
    check_error [list ::topcode::measure_run $dir/wave.txt 0.1 $::sweep::clear] {MEASURE BENCH} {not a one-sample step}
    restore_topcode
}

test sweep_reads_its_list {
    set dir [scratch sweep_list]
    ::cases::write $dir/good.txt "# codes\n-32 12 0.1\n\n63 12 0.05\ncarrier -32 15 0.0155\n"
    set want {{impulse -32 12 0.1} {impulse 63 12 0.05} {carrier -32 15 0.0155}}
    check {[::sweep::read_list $dir/good.txt] eq $want} "list: [::sweep::read_list $dir/good.txt]"
    foreach {name text} {short "-32 12\n" word "-32 twelve 0.1\n" zero "0 12 0\n" empty "# none\n"
                         carrier "carrier -32 15\n" kind "tone -32 15 0.0155\n"} {
        ::cases::write $dir/$name.txt $text
        check_error [list ::sweep::read_list $dir/$name.txt] {} {sweep: }
    }
    check_error [list ::sweep::read_list $dir/missing.txt] {} {no list}
}

# The response's gain is a ratio and the line prints it in dB.
test sweep_line_of_a_known_response {
    # beta 0 alpha 12: w0 pi/2 and wb acos(0.96); a response 1% high in both
    set w0 [expr {acos(0.0) * 1.01}]
    set wb [expr {acos(0.96) * 1.01}]
    set r [dict create swing 0.25 at S response [dict create f0 $w0 wb $wb gain [expr {10 ** (-0.05 / 20)}]]]
    set line [::sweep::line 0 12 0.1 $r]
    check {[regexp {centre \+1\.000%, bandwidth \+1\.000%, gain -0\.050 dB, largest excursion 0\.250 V at S} $line]} $line
    foreach {gain shown} {0.5 -6.021 0.991 -0.079 2.0 +6.021} {
        dict set r response gain $gain
        set line [::sweep::line 0 12 0.1 $r]
        check {[regexp "gain [string map {+ \\+ . \\.} $shown] dB," $line]} "gain $gain: $line"
    }
    check {[regexp {no figures, run stopped} [::sweep::line 0 12 0.1 [dict create failed "run stopped"]]]} "failed run"
}

# The carrier run at code -32 (centre fs/3, 21 periods in 63 samples), alpha 15: the window
# opens when the lattice's free ringing is down to 1e-3, 237 clocks after the tone starts at 40.
test sweep_tone_timing {
    lassign [::sweep::tone -32 15] frequency bin window stop
    check_close $frequency [expr {1e6 / 3.0}] 1e-6 "tone frequency"
    check {$bin == 21} "bin $bin"
    check {$window == 277} "window at $window"
    check_close $stop 342e-6 1e-12 "stop"
    check_error {::sweep::tone 0 12} {} {not a whole number of periods}
    set text [::sweep::tone_deck -32 15 0.0155 /h/header.spice /h/cells.spice /p tt]
    check {[regexp -line {^\.param amp=0\.0155 ftone=333333\.3333$} $text]} "tone: $text"
    check {[regexp -line {^\.param tclear=1\.2e-05$} $text]} "clr: $text"
    check {[regexp -line {^\.param tstart=4e-05$} $text]} "start: $text"
    check {[regexp -line {^\.param tstop=0\.000342$} $text]} "stop: $text"
    check {[regexp -line {^\.include "/p/benches/tone\.sp"$} $text]} "body: $text"
}

# A carrier case of the top-code bench's columns, Q held 0.25 V above vref.
proc tone_case {path beta alpha amp} {
    ::cases::carrier $path.lat $beta $alpha [list $amp [expr {64.0 / 3.0}] 0.0] 300
    set lines [split [string trim [read_file $path.lat]] \n]
    set out [list "[lindex $lines 0] dout iout gout qout sout vout"]
    foreach line [lrange $lines 1 end] {
        set vref [lindex $line end]
        lappend out "$line $vref $vref $vref [expr {$vref + 0.25}] $vref $vref"
    }
    ::cases::write $path [join $out \n]\n
}


# The exact lattice of the carrier code passes its centre at unity; the lattice of code 0
# passes fs/3 at its own gain, well under a half; Q's level is the largest excursion.
test sweep_tone_gain_of_known_lattices {
    set dir [scratch sweep_tone]
    tone_case $dir/wave.txt -0.5 0.9375 0.0155
    set r [::sweep::tone_run $dir/wave.txt -32 15 0.0155]
    check_close [dict get $r gain] 1.0 1e-4 "gain at the centre"
    check_close [dict get $r input] 0.0155 1e-6 "input tone"
    check_close [dict get $r swing] 0.25 1e-6 "swing"
    check {[dict get $r at] eq "Q"} "at [dict get $r at]"
    set want [exact_bp 0.0 0.9375 1.0 [expr {2.0 * acos(-1.0) / 3.0}]]
    check {$want < 0.1} "code 0 at fs/3: $want"
    tone_case $dir/zero.txt 0.0 0.9375 0.0155
    set r [::sweep::tone_run $dir/zero.txt -32 15 0.0155]
    check_close [dict get $r gain] $want [expr {1e-3 * $want}] "gain of code 0 at fs/3"
    check_error [list ::sweep::tone_run $dir/wave.txt -32 15 0.1] {MEASURE BENCH} {not near 0.1 V}
}

test sweep_tone_short_or_missing_wave {
    set dir [scratch sweep_tone_short]
    tone_case $dir/full.txt -0.5 0.9375 0.0155
    set lines [split [string trim [read_file $dir/full.txt]] \n]
    ::cases::write $dir/short.txt [join [lrange $lines 0 end-400] \n]\n
    check_error [list ::sweep::tone_run $dir/short.txt -32 15 0.0155] {MEASURE FILE} {samples from clock 277 on}
    check_error [list ::sweep::tone_run $dir/missing.txt -32 15 0.0155] {MEASURE FILE} {}
}

test sweep_tone_line {
    set r [dict create swing 0.812 at Q input 0.0155 gain [expr {10 ** (-0.12 / 20)}]]
    set line [::sweep::tone_line -32 15 0.0155 $r]
    check {[regexp {carrier at code -32 alpha 15, tone of 15\.5 mV: bandpass gain at the tone -0\.120 dB, largest excursion 0\.812 V at Q} $line]} $line
    check {[regexp {no figures, run stopped} [::sweep::tone_line -32 15 0.0155 [dict create failed "run stopped"]]]} "failed run"
}
