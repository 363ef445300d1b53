# benlat measurement: waveform reader, phase sampler, impulse response, DTFT figures.

namespace eval ::measure {
    # Bench timing: sample n's clock rises at n * period; clr is released at clear periods.
    variable period 1e-6
    variable clear 3
    # The carrier bench's host raises ld early in phi1 of the second sample after clr falls,
    # and holds it two samples (clr falls at the second p2 fall after rst_n's release).
    variable load 2.1
    # The step comes 37 clocks after clr is released: the loop's ringing from its
    # reset state to its offset state has fallen to 0.866^37 = 0.005 of itself at
    # alpha = 0.75. After 17 clocks (0.09) that ringing, 3 mV at beta = 0.75 at slow_cold,
    # still ran through the response and moved the notch's DC gain by 1.8 dB.
    variable settle 40
    # Samples read after the step unless a run asks for another length. At alpha = 0.75
    # (pole radius 0.866) 80 samples leave the measured figures of the exact biquad within
    # 0.005%, its notch above 95 dB, and a 46 dB notch within 0.02 dB (tests:
    # truncation_floor, notch_post_known_depth); 64 samples read that notch 0.2 dB shallow.
    variable length 80
    variable baseline 8
    variable guard 1e-9
    variable step_amp 0.1
    variable grid 4096
    variable columns {time p1 p2 vband vnotch vin vref}
    # Carrier: 64 samples, tones in bins 16 (fs/4) and 8 (fs/8).
    variable carrier_len 64
    variable carrier_bins {16 8}
    variable tone_amp 0.02
}

# Failures carry an error code: MEASURE FILE (unreadable wave), MEASURE BENCH (the
# stimulus or clocks are not what the bench applies), MEASURE INVALID (the response).
proc ::measure::fail {kind message} {
    return -code error -errorcode [list MEASURE $kind] $message
}

# Mid phi2 of sample settle-1; vin returns one period later.
proc ::measure::step_time {} {
    variable period
    variable settle
    return [expr {($settle - 0.25) * $period}]
}

# settle + N clocks (N: length unless given), the next p1 edge, and one spare clock.
proc ::measure::stop_time {{N {}}} {
    variable period
    variable settle
    variable length
    if {$N eq {}} { set N $length }
    return [expr {($settle + $N + 2) * $period}]
}

# The deck's timing parameters for an impulse run of N samples (length unless given):
# clr's release, the step and the stop.
proc ::measure::impulse_params {{N {}}} {
    variable period
    variable clear
    return [list ".param tclear=[format %.10g [expr {$clear * $period}]]" \
        ".param tstep=[format %.10g [step_time]]" \
        ".param tstop=[format %.10g [stop_time $N]]"]
}

# The carrier run's: rst_n's release, ld's rise, the window of carrier_len samples from
# the settle count on, and the stop one spare clock after the window.
proc ::measure::carrier_params {} {
    variable period
    variable clear
    variable load
    variable settle
    variable carrier_len
    set start [expr {$settle * $period}]
    set end [expr {($settle + $carrier_len) * $period}]
    return [list ".param tclear=[format %.10g [expr {$clear * $period}]]" \
        ".param tload=[format %.10g [expr {($clear + $load) * $period}]]" \
        ".param twin=[format %.10g $start] twend=[format %.10g $end]" \
        ".param tstop=[format %.10g [expr {$end + 2 * $period}]]"]
}

# Read a wrdata file (wr_singlescale, wr_vecnames). Returns a dict name -> list.
proc ::measure::read_wave {path {need {}}} {
    variable columns
    if {$need eq {}} { set need $columns }
    if {"time" ni $need} { set need [linsert $need 0 time] }
    if {![file exists $path]} { fail FILE "no waveform file $path" }
    if {[catch {open $path r} chan]} { fail FILE "can't open $path: $chan" }
    set text [read $chan]
    close $chan
    set lines [split [string trim $text] \n]
    if {[string trim $text] eq {}} { fail FILE "$path is empty" }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $need {
        set where [lsearch -exact $header $name]
        if {$where < 0} { fail FILE "$path has no column $name (header: $header)" }
        set index($name) $where
    }
    set width [llength $header]
    foreach name $need { set out($name) {} }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set good "^\\s*(?:$number\\s+){[expr {$width - 1}]}$number\\s*\$"
    set row 1
    set last {}
    foreach line [lrange $lines 1 end] {
        incr row
        if {![regexp $good $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                fail FILE "$path line $row has [llength $fields] fields, not $width"
            }
            foreach field $fields {
                if {![regexp "^$number\$" $field]} { fail FILE "$path line $row: '$field' is not a number" }
            }
            fail FILE "$path line $row is not a row of numbers"
        }
        set fields [regexp -all -inline {\S+} $line]
        set t [lindex $fields $index(time)]
        if {$last ne {} && $t < $last} { fail FILE "$path line $row: time $t does not increase" }
        # Points closer than the printed digits (1e-14 s, after a step cut at a breakpoint)
        # print the same time: the last of them stands.
        if {$last ne {} && $t == $last} {
            foreach name $need { lset out($name) end [lindex $fields $index($name)] }
            continue
        }
        set last $t
        foreach name $need { lappend out($name) [lindex $fields $index($name)] }
    }
    if {[llength $out(time)] < 2} { fail FILE "$path has fewer than two rows" }
    return [array get out]
}

# Falling crossings of half the swing, with 10% hysteresis, linearly interpolated.
proc ::measure::falling_edges {times values} {
    set lo [tcl::mathfunc::min {*}$values]
    set hi [tcl::mathfunc::max {*}$values]
    set swing [expr {$hi - $lo}]
    if {$swing < 0.5} { return {} }
    set mid [expr {$lo + 0.5 * $swing}]
    set top [expr {$lo + 0.6 * $swing}]
    set bottom [expr {$lo + 0.4 * $swing}]
    set edges {}
    set state [expr {[lindex $values 0] > $mid ? "high" : "low"}]
    set cross {}
    set n [llength $values]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 >= $mid && $v1 < $mid} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            set cross [expr {$t0 + ($t1 - $t0) * ($v0 - $mid) / ($v0 - $v1)}]
        }
        if {$state eq "high" && $v1 < $bottom} {
            lappend edges $cross
            set state low
        } elseif {$state eq "low" && $v1 > $top} {
            set state high
        }
    }
    return $edges
}

# Value of a piecewise-linear waveform at time t.
proc ::measure::value_at {times values t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0 || $i >= [llength $times] - 1} {
        if {$i == [llength $times] - 1 && [lindex $times $i] == $t} { return [lindex $values $i] }
        fail FILE "time $t lies outside the waveform"
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Sample at the ends of the phases. Returns a dict: t (p1 falling edge of sample n),
# x (vin at end phi1(n)), bp (vband at end phi2(n)), notch (vnotch at end phi1(n+1)),
# all less vref at the same instant.
proc ::measure::sample {wave} {
    variable guard
    set t [dict get $wave time]
    set f1 [falling_edges $t [dict get $wave p1]]
    set f2 [falling_edges $t [dict get $wave p2]]
    if {[llength $f1] < 3} { fail BENCH "p1 has [llength $f1] falling edges" }
    if {[llength $f2] < 2} { fail BENCH "p2 has [llength $f2] falling edges" }
    # Regular clock: each p1 period within 10% of the median.
    set gaps {}
    for {set k 1} {$k < [llength $f1]} {incr k} {
        lappend gaps [expr {[lindex $f1 $k] - [lindex $f1 [expr {$k - 1}]]}]
    }
    set median [lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]]
    foreach gap $gaps {
        if {abs($gap - $median) > 0.1 * $median} { fail BENCH "p1 period [format %.4g $gap] s is not near [format %.4g $median] s" }
    }
    set vref [dict get $wave vref]
    set out [dict create t {} x {} bp {} notch {}]
    set j 0
    for {set k 0} {$k < [llength $f1] - 1} {incr k} {
        set e1 [lindex $f1 $k]
        set next [lindex $f1 [expr {$k + 1}]]
        while {$j < [llength $f2] && [lindex $f2 $j] <= $e1} { incr j }
        if {$j >= [llength $f2]} break
        set e2 [lindex $f2 $j]
        if {$e2 >= $next} { fail BENCH "no p2 falling edge between p1 edges at $e1 and $next s" }
        set ta [expr {$e1 - $guard}]
        set tb [expr {$e2 - $guard}]
        set tc [expr {$next - $guard}]
        if {$ta <= [lindex $t 0]} continue
        dict lappend out t $e1
        dict lappend out x [expr {[value_at $t [dict get $wave vin] $ta] - [value_at $t $vref $ta]}]
        dict lappend out bp [expr {[value_at $t [dict get $wave vband] $tb] - [value_at $t $vref $tb]}]
        dict lappend out notch [expr {[value_at $t [dict get $wave vnotch] $tc] - [value_at $t $vref $tc]}]
    }
    return $out
}

proc ::measure::mean {values} {
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Impulse response from the samples, for a one-sample step of vin raised at tstep.
# Returns a dict: amp (measured step), k0 (its sample), bp, notch (N samples each), and
# x_base, bp_base, notch_base (the baselines taken off, V from vref).
proc ::measure::impulse {samples tstep {N {}} {nominal {}}} {
    variable length
    variable baseline
    variable step_amp
    if {$N eq {}} { set N $length }
    if {$nominal eq {}} { set nominal $step_amp }
    set times [dict get $samples t]
    set k0 [lsearch -sorted -real -bisect $times $tstep]
    incr k0
    if {$k0 < $baseline} { fail BENCH "only $k0 samples before the step at $tstep s; $baseline needed" }
    set have [expr {[llength $times] - $k0}]
    if {$have < $N} { fail FILE "only $have samples from the step at $tstep s; $N needed" }
    set out [dict create k0 $k0]
    foreach name {x bp notch} {
        set seq [dict get $samples $name]
        set base [mean [lrange $seq [expr {$k0 - $baseline}] [expr {$k0 - 1}]]]
        dict set out ${name}_base $base
        set part {}
        foreach v [lrange $seq [expr {$k0 - $baseline}] [expr {$k0 + $N - 1}]] {
            lappend part [expr {$v - $base}]
        }
        set seqs($name) $part
    }
    # The step: largest excursion of x, one sample wide, near the nominal amplitude.
    set amp [lindex $seqs(x) $baseline]
    set i 0
    foreach v $seqs(x) {
        if {$i != $baseline && abs($v) > 0.1 * abs($amp)} {
            fail BENCH "input is not a one-sample step: x is [format %.4g $v] V at sample [expr {$k0 - $baseline + $i}], [format %.4g $amp] V at the step"
        }
        incr i
    }
    if {abs($amp - $nominal) > 0.2 * abs($nominal)} {
        fail BENCH "input step is [format %.4g $amp] V, not near $nominal V"
    }
    dict set out amp $amp
    foreach name {bp notch} {
        set h {}
        foreach v [lrange $seqs($name) $baseline end] { lappend h [expr {$v / $amp}] }
        dict set out $name $h
    }
    return $out
}

# |sum h[n] e^(-jwn)| by Goertzel.
proc ::measure::magnitude {h w} {
    set k [expr {2.0 * cos($w)}]
    set s1 0.0
    set s2 0.0
    foreach v $h {
        set s0 [expr {$v + $k * $s1 - $s2}]
        set s2 $s1
        set s1 $s0
    }
    return [expr {sqrt(max(0.0, $s1 * $s1 + $s2 * $s2 - $k * $s1 * $s2))}]
}

# Golden-section search for the extreme of |H| on [a, b]; sign 1 finds a maximum.
proc ::measure::golden {h a b sign} {
    set r [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $r * ($b - $a)}]
    set d [expr {$a + $r * ($b - $a)}]
    set fc [expr {$sign * [magnitude $h $c]}]
    set fd [expr {$sign * [magnitude $h $d]}]
    for {set i 0} {$i < 60 && $b - $a > 1e-12} {incr i} {
        if {$fc > $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $r * ($b - $a)}]
            set fc [expr {$sign * [magnitude $h $c]}]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $r * ($b - $a)}]
            set fd [expr {$sign * [magnitude $h $d]}]
        }
    }
    set w [expr {($a + $b) / 2.0}]
    return [list $w [magnitude $h $w]]
}

# Crossing of |H| = level between a (above) and b (below), by bisection.
proc ::measure::crossing {h a b level} {
    for {set i 0} {$i < 60 && abs($b - $a) > 1e-13} {incr i} {
        set m [expr {($a + $b) / 2.0}]
        if {[magnitude $h $m] >= $level} { set a $m } else { set b $m }
    }
    return [expr {($a + $b) / 2.0}]
}

proc ::measure::db {x} {
    return [expr {20.0 * log10($x)}]
}

# Figures of one impulse response (rad/sample). Raises MEASURE INVALID when the
# response doesn't count. Returns a dict: f0 wb lo hi gain hn0 nmin depth depth_db.
proc ::measure::response {hbp hn} {
    variable grid
    set pi [expr {acos(-1.0)}]
    set hn0 [expr {abs([tcl::mathop::+ 0.0 {*}$hn])}]
    set mags {}
    set best 0
    set peak -1.0
    for {set k 1} {$k < $grid} {incr k} {
        set m [magnitude $hbp [expr {$pi * $k / $grid}]]
        lappend mags $m
        if {$m > $peak} { set peak $m; set best [expr {$k - 1}] }
    }
    if {$peak <= 0.0} { fail INVALID "bandpass response is zero" }
    set a [expr {$pi * max($best, 1) / $grid}]
    set b [expr {$pi * min($best + 2, $grid - 1) / $grid}]
    lassign [golden $hbp $a $b 1] f0 gain
    if {abs([db $gain]) > 3.0} {
        fail INVALID "bandpass gain at the peak is [format %.2f [db $gain]] dB, not within 3 dB of unity"
    }
    if {$hn0 <= 0.0 || abs([db $hn0]) > 1.0} {
        set shown [expr {$hn0 > 0.0 ? "[format %.2f [db $hn0]] dB" : "zero"}]
        fail INVALID "notch gain at DC is $shown, not within 1 dB of unity"
    }
    set level [expr {$gain / sqrt(2.0)}]
    set lo {}
    for {set i $best} {$i >= 0} {incr i -1} {
        if {[lindex $mags $i] < $level} {
            set lo [crossing $hbp [expr {$pi * ($i + 2) / $grid}] [expr {$pi * ($i + 1) / $grid}] $level]
            break
        }
    }
    if {$lo eq {} || $lo >= $f0} { fail INVALID "bandpass has no -3 dB point below its peak" }
    set hi {}
    for {set i $best} {$i < [llength $mags]} {incr i} {
        if {[lindex $mags $i] < $level} {
            set hi [crossing $hbp [expr {$pi * $i / $grid}] [expr {$pi * ($i + 1) / $grid}] $level]
            break
        }
    }
    if {$hi eq {} || $hi <= $f0} { fail INVALID "bandpass has no -3 dB point above its peak" }
    set wb [expr {$hi - $lo}]
    # Least |H_n| within f0 +- wb/2: grid points there, then a local search.
    set a [expr {max($f0 - $wb / 2.0, 1e-9)}]
    set b [expr {min($f0 + $wb / 2.0, $pi - 1e-9)}]
    set steps [expr {max(16, int(ceil(($b - $a) * $grid / $pi)))}]
    set nmin Inf
    set at 0
    for {set i 0} {$i <= $steps} {incr i} {
        set m [magnitude $hn [expr {$a + ($b - $a) * $i / $steps}]]
        if {$m < $nmin} { set nmin $m; set at $i }
    }
    lassign [golden $hn [expr {$a + ($b - $a) * max($at - 1, 0) / $steps}] \
                 [expr {$a + ($b - $a) * min($at + 1, $steps) / $steps}] -1] wmin m
    if {$m < $nmin} { set nmin $m }
    if {$nmin <= 0.0} { fail INVALID "notch minimum is exactly zero" }
    set depth [expr {$hn0 / $nmin}]
    return [dict create f0 $f0 wb $wb lo $lo hi $hi gain $gain hn0 $hn0 nmin $nmin \
                depth $depth depth_db [db $depth]]
}

# Impulse figures of one waveform file.
proc ::measure::impulse_file {path {tstep {}} {N {}}} {
    if {$tstep eq {}} { set tstep [step_time] }
    set imp [impulse [sample [read_wave $path]] $tstep $N]
    return [response [dict get $imp bp] [dict get $imp notch]]
}

# Ideal centre and bandwidth (rad/sample) of codes.
proc ::measure::ideal_w0 {beta} { return [expr {acos($beta)}] }
proc ::measure::ideal_wb {alpha} { return [expr {acos(2.0 * $alpha / (1.0 + $alpha * $alpha))}] }

# Largest pole magnitude of A(z) = (alpha - beta(1+alpha) z^-1 + z^-2) / (1 - beta(1+alpha)
# z^-1 + alpha z^-2): the roots of z^2 - beta(1+alpha) z + alpha. A complex pair lies at
# sqrt(alpha); a real pair (beta near -1 or +1 with a small alpha) has one pole further out.
proc ::measure::pole_radius {beta alpha} {
    set c [expr {$beta * (1.0 + $alpha)}]
    set d [expr {$c * $c - 4.0 * $alpha}]
    if {$d < 0.0} { return [expr {sqrt($alpha)}] }
    return [expr {(abs($c) + sqrt($d)) / 2.0}]
}

# Clocks after which the lattice, left to itself, holds every state of unit size within
# fraction of zero. With x = 0 the signal flow gives p+ = alpha beta p - alpha (1+beta) q and
# q+ = (1-beta) p + beta q; the largest row sum of the nth power of that matrix bounds both
# states. Near beta = +-1 the two poles lie close together and the state grows (about five
# times at beta = -63/64, alpha = 0.75) before it falls by the pole radius a clock.
proc ::measure::ring_clocks {beta alpha fraction} {
    set radius [pole_radius $beta $alpha]
    if {$radius >= 1.0} { fail BENCH "beta $beta, alpha $alpha has a pole on the unit circle and never settles" }
    # past the last clock where a growth of 1e4 could still reach the fraction
    set horizon 16
    if {$radius > 0.0} {
        set horizon [expr {max($horizon, int(ceil(log($fraction * 1e-4) / log($radius))))}]
    }
    lassign [list [expr {$alpha * $beta}] [expr {-$alpha * (1.0 + $beta)}] \
                 [expr {1.0 - $beta}] $beta] m11 m12 m21 m22
    lassign {1.0 0.0 0.0 1.0} a11 a12 a21 a22
    set last 0
    for {set n 1} {$n <= $horizon} {incr n} {
        lassign [list [expr {$m11 * $a11 + $m12 * $a21}] [expr {$m11 * $a12 + $m12 * $a22}] \
                     [expr {$m21 * $a11 + $m22 * $a21}] [expr {$m21 * $a12 + $m22 * $a22}]] a11 a12 a21 a22
        if {max(abs($a11) + abs($a12), abs($a21) + abs($a22)) > $fraction} { set last $n }
    }
    return [expr {$last + 1}]
}

# |DFT bin k| of a sequence of length n.
proc ::measure::bin {seq k} {
    set n [llength $seq]
    set pi [expr {acos(-1.0)}]
    set re 0.0
    set im 0.0
    set i 0
    foreach v $seq {
        set ph [expr {2.0 * $pi * $k * $i / $n}]
        set re [expr {$re + $v * cos($ph)}]
        set im [expr {$im - $v * sin($ph)}]
        incr i
    }
    return [expr {hypot($re, $im)}]
}

# Amplitudes of bin k of len samples from sample k0 on, at the input and the bandpass, of a
# sampled run (sample); the input must carry about amp there.
proc ::measure::tone {s k0 len k amp} {
    set last [expr {$k0 + $len - 1}]
    set ax [expr {2.0 * [bin [lrange [dict get $s x] $k0 $last] $k] / $len}]
    set ab [expr {2.0 * [bin [lrange [dict get $s bp] $k0 $last] $k] / $len}]
    if {$ax < 0.5 * $amp} {
        fail BENCH "input tone in bin $k of $len is [format %.3g $ax] V, not near $amp V"
    }
    if {$ab <= 0.0} { fail INVALID "bandpass output has nothing in bin $k" }
    return [list $ax $ab]
}

# Carrier selection from a wave whose window starts at tstart: the carrier_len samples whose
# p1 falling edge follows tstart. Returns a dict: sel_db and the tone amplitudes.
proc ::measure::carrier {wave tstart} {
    variable carrier_len
    variable carrier_bins
    variable tone_amp
    set s [sample $wave]
    set k0 [expr {[lsearch -sorted -real -bisect [dict get $s t] $tstart] + 1}]
    set have [expr {[llength [dict get $s t]] - $k0}]
    if {$have < $carrier_len} { fail FILE "only $have samples after the window start $tstart s; $carrier_len needed" }
    set out [dict create]
    foreach k $carrier_bins name {carrier tone} {
        lassign [tone $s $k0 $carrier_len $k $tone_amp] ax ab
        dict set out x_$name $ax
        dict set out bp_$name $ab
        set gain($name) [expr {$ab / $ax}]
    }
    dict set out sel_db [db [expr {$gain(carrier) / $gain(tone)}]]
    return $out
}

# Carrier window start from window.txt: one number, in seconds.
proc ::measure::read_window {path} {
    if {![file exists $path]} { fail FILE "no window file $path" }
    set chan [open $path r]
    set text [string trim [read $chan]]
    close $chan
    if {![string is double -strict $text] || ![expr {$text == $text && abs($text) < 1.0}]} {
        fail FILE "$path holds '$text', not a time in seconds"
    }
    return $text
}
