# Generator of the waveform cases in this folder: tclsh tests/cases/make_cases.tcl

# Ideal lattice: A(z) = (a - b(1+a) z^-1 + z^-2) / (1 - b(1+a) z^-1 + a z^-2),
# notch (1 + g A)/2, bandpass (1 - g A)/2; g = 1 is the ideal circuit.
namespace eval ::cases {
    variable period 1e-6
    variable vdd 3.3
    variable vref 1.65
    variable rise 5e-9
    # Clock edges inside a period (start of each 5 ns ramp).
    variable p1_rise 0.0
    variable p1_fall 480e-9
    variable p2_rise 500e-9
    variable p2_fall 980e-9
    # Offsets of the rendered outputs: held level and reset level about vref.
    variable in_offset 0.5e-3
    variable bp_offset 2e-3
    variable bp_reset 15e-3
    variable n_offset -1e-3
    variable n_reset -12e-3
    # Step as the real source delivers it, a little under the nominal 100 mV.
    variable step 0.0985
}

# Output sequences of the lattice for input x (samples; x before the list is zero).
proc ::cases::lattice {beta alpha x {g 1.0}} {
    set c [expr {$beta * (1.0 + $alpha)}]
    set x1 0.0; set x2 0.0; set y1 0.0; set y2 0.0
    set bp {}
    set notch {}
    foreach v $x {
        set y [expr {$alpha * $v - $c * $x1 + $x2 + $c * $y1 - $alpha * $y2}]
        lappend notch [expr {($v + $g * $y) / 2.0}]
        lappend bp [expr {($v - $g * $y) / 2.0}]
        set x2 $x1; set x1 $v; set y2 $y1; set y1 $y
    }
    return [list $bp $notch]
}

# Clock value of a phase rising at r and falling at f within each period.
proc ::cases::clock {t r f} {
    variable period
    variable vdd
    variable rise
    set u [expr {$t - $period * floor($t / $period)}]
    if {$u < $r} { return 0.0 }
    # Rounded to 1 nV, so that a row on a ramp's end reads 0 and not 1e-13.
    if {$u < $r + $rise} { return [expr {round(1e9 * $vdd * ($u - $r) / $rise) * 1e-9}] }
    if {$u < $f} { return $vdd }
    if {$u < $f + $rise} { return [expr {round(1e9 * $vdd * (1.0 - ($u - $f) / $rise)) * 1e-9}] }
    return 0.0
}

# A held output: reset in one phase, the sample's value in the other, switched on the
# clock ramps. on: time in the period the value appears; off: when it resets.
proc ::cases::held {t seq on off reset shift} {
    variable period
    variable rise
    set n [expr {int(floor($t / $period))}]
    set u [expr {$t - $n * $period}]
    # Sample index held at time t (shift 1: the notch holds sample n-1 in phi1(n)).
    if {$on < $off} {
        set k [expr {$n - $shift}]
        if {$u < $on} { return $reset }
        if {$u < $on + $rise} {
            return [expr {$reset + ([value $seq $k] - $reset) * ($u - $on) / $rise}]
        }
        if {$u < $off} { return [value $seq $k] }
        if {$u < $off + $rise} {
            return [expr {[value $seq $k] + ($reset - [value $seq $k]) * ($u - $off) / $rise}]
        }
        return $reset
    }
    # Value from on until the next period's off (the bandpass, held across the clock edge).
    if {$u < $off} { return [value $seq [expr {$n - 1}]] }
    if {$u < $off + $rise} {
        set v [value $seq [expr {$n - 1}]]
        return [expr {$v + ($reset - $v) * ($u - $off) / $rise}]
    }
    if {$u < $on} { return $reset }
    if {$u < $on + $rise} {
        return [expr {$reset + ([value $seq $n] - $reset) * ($u - $on) / $rise}]
    }
    return [value $seq $n]
}

# Sample k of a sequence; before it starts, its first value.
proc ::cases::value {seq k} {
    if {$k < 0} { return [lindex $seq 0] }
    if {$k >= [llength $seq]} { return [lindex $seq end] }
    return [lindex $seq $k]
}

# Write a wave file. opts: samples (periods), bp, notch (sequences by sample, volts
# about vref, without offsets), vin (command prefix giving vin - vref at time t),
# extra (times to add), swap (1: p1 and p2 headers exchanged), drift (V a period on vnotch),
# dead (vnotch stuck at this voltage), still (1: neither output responds), reset_only
# (1: vnotch shows its reset level in its valid phase too), start (first time).
proc ::cases::render {path opts} {
    variable period
    variable vref
    variable p1_rise
    variable p1_fall
    variable p2_rise
    variable p2_fall
    variable rise
    variable bp_offset
    variable bp_reset
    variable n_offset
    variable n_reset
    set o [dict merge {extra {} swap 0 drift 0.0 dead {} still 0 reset_only 0 start 0.0} $opts]
    set samples [dict get $o samples]
    set bp {}
    foreach v [dict get $o bp] { lappend bp [expr {$vref + $bp_offset + $v * ![dict get $o still]}] }
    set notch {}
    set k 0
    foreach v [dict get $o notch] {
        set level [expr {$vref + $n_offset + $v * ![dict get $o still] + [dict get $o drift] * $k}]
        if {[dict get $o reset_only]} { set level [expr {$vref + $n_reset}] }
        lappend notch $level
        incr k
    }
    set times [dict get $o extra]
    expr {srand(11)}
    for {set n 0} {$n < $samples} {incr n} {
        set t0 [expr {$n * $period}]
        foreach e [list $p1_rise $p1_fall $p2_rise $p2_fall] {
            lappend times [expr {$t0 + $e}] [expr {$t0 + $e + $rise}]
        }
        # An uneven point in a random phase, every third period.
        if {$n % 3 == 0} { lappend times [expr {$t0 + 10e-9 + rand() * 960e-9}] }
    }
    lappend times [expr {$samples * $period}]
    set rows {}
    foreach t [lsort -real -unique $times] {
        if {$t < [dict get $o start] || $t > $samples * $period} continue
        set p1 [clock $t $p1_rise $p1_fall]
        set p2 [clock $t $p2_rise $p2_fall]
        set vb [held $t $bp $p2_rise $p1_rise [expr {$vref + $bp_reset}] 0]
        if {[dict get $o dead] ne {}} {
            set vn [dict get $o dead]
        } else {
            set vn [held $t $notch $p1_rise $p2_rise [expr {$vref + $n_reset}] 1]
        }
        set vi [expr {$vref + [{*}[dict get $o vin] $t]}]
        lappend rows [format "%.9g %.6g %.6g %.7g %.7g %.7g %.6g" $t $p1 $p2 $vb $vn $vi $vref]
    }
    set head [expr {[dict get $o swap] ? " time p2 p1 vband vnotch vin vref" : " time p1 p2 vband vnotch vin vref"}]
    set chan [open $path w]
    puts $chan $head
    puts $chan [join $rows \n]
    close $chan
}

# vin - vref of the impulse bench: step up at ts for one period, 5 ns edges.
proc ::cases::step_input {ts t} {
    variable period
    variable rise
    variable in_offset
    variable step
    set up [expr {min(max(($t - $ts) / $rise, 0.0), 1.0)}]
    set down [expr {min(max(($t - $ts - $period) / $rise, 0.0), 1.0)}]
    return [expr {$in_offset + $step * ($up - $down)}]
}

# Impulse case: step in sample settle, n samples after it. Returns the step time.
proc ::cases::impulse {path beta alpha settle n {more {}}} {
    variable period
    variable step
    set g [expr {[dict exists $more g] ? [dict get $more g] : 1.0}]
    set x [lrepeat $settle 0.0]
    lappend x $step
    lappend x {*}[lrepeat [expr {$n + 2}] 0.0]
    lassign [lattice $beta $alpha $x $g] bp notch
    set ts [expr {($settle - 0.25) * $period}]
    set extra [list $ts [expr {$ts + 5e-9}] [expr {$ts + $period}] [expr {$ts + $period + 5e-9}]]
    set opts [dict create samples [expr {$settle + $n + 2}] bp $bp notch $notch \
                  vin [list ::cases::step_input $ts] extra $extra]
    render $path [dict merge $opts [dict remove $more g]]
    return $ts
}

# vin - vref of the carrier bench: sum of tones {amplitude cycles-per-window phase}, over
# the bench's window of 64 samples.
proc ::cases::tone_input {tones t} {
    variable period
    set pi [expr {acos(-1.0)}]
    # Tones are defined on the sampling instant (1.5 ns before p1's crossing).
    set s [expr {$t / $period - 481.5e-9 / $period}]
    set v 0.0
    foreach {a k ph} $tones { set v [expr {$v + $a * sin(2.0 * $pi * $k * $s / 64.0 + $ph)}] }
    return $v
}

# Carrier case: tones on from long before; the file holds settle + 64 + 1 periods
# from start. Returns the window start (rising clock edge of sample settle).
proc ::cases::carrier {path beta alpha tones settle} {
    variable period
    set pi [expr {acos(-1.0)}]
    set pre 600
    set total [expr {$pre + $settle + 66}]
    set x {}
    for {set n 0} {$n < $total} {incr n} {
        set v 0.0
        foreach {a k ph} $tones { set v [expr {$v + $a * sin(2.0 * $pi * $k * ($n - $pre) / 64.0 + $ph)}] }
        lappend x $v
    }
    lassign [lattice $beta $alpha $x] bp notch
    set bp [lrange $bp $pre end]
    set notch [lrange $notch $pre end]
    set extra {}
    for {set n 0} {$n < $settle + 66} {incr n} { lappend extra [expr {$n * $period + 481.5e-9}] }
    render $path [dict create samples [expr {$settle + 66}] bp $bp notch $notch \
                      vin [list ::cases::tone_input $tones] extra $extra start [expr {($settle - 2) * $period}]]
    return [expr {$settle * $period}]
}

proc ::cases::write {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Replace one row (1 is the first after the header) by the result of a command on it.
proc ::cases::edit {from to row script} {
    set chan [open $from r]
    set lines [split [read $chan] \n]
    close $chan
    lset lines $row [apply [list line $script] [lindex $lines $row]]
    write $to [join $lines \n]
}

# OTA loop data as benches/ota.tcl's deck writes it (wave.txt of the AC run).

# Complex quotient of {re im} pairs.
proc ::cases::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# 20 points a decade from 1 kHz to 10 GHz.
proc ::cases::loop_freqs {} {
    set out {}
    for {set k 0} {$k <= 140} {incr k} { lappend out [expr {1e3 * pow(10.0, $k / 20.0)}] }
    return $out
}

# A known loop broken at the gate: the return side is a Thevenin source e = -K vg behind
# Rs, the gate side a capacitance Cg, and K = wt/s. The loop gain is T = K Zg/(Zs + Zg) =
# wt/(s (1 + s/pz)) with pz = 1/(Rs Cg); the voltage injection alone reads Tv = K + Zs/Zg and
# the current injection Ti = (1 + K) Zg/Zs. Returns {tv ti t}, each a list of {re im}.
proc ::cases::known_loop {wt pz freqs} {
    set tv {}
    set ti {}
    set t {}
    foreach f $freqs {
        set w [expr {2.0 * acos(-1.0) * $f}]
        # K = -j wt/w, Zs/Zg = j w/pz
        set k [expr {-$wt / $w}]
        set r [expr {$w / $pz}]
        lappend tv [list 0.0 [expr {$k + $r}]]
        lappend ti [cdiv [list 1.0 $k] [list 0.0 $r]]
        lappend t [cdiv [list 0.0 $k] [list 1.0 $r]]
    }
    return [list $tv $ti $t]
}

# Crossover (Hz) and margin (deg) of wt/(s (1 + s/pz)) in closed form: wc^2 (1 + wc^2/pz^2) =
# wt^2, and the margin is 90 deg less the pole's lag at wc.
proc ::cases::known_margin {wt pz} {
    set u [expr {$pz * $pz / 2.0 * (-1.0 + sqrt(1.0 + 4.0 * $wt * $wt / ($pz * $pz)))}]
    set wc [expr {sqrt($u)}]
    return [list [expr {$wc / (2.0 * acos(-1.0))}] [expr {90.0 - atan($wc / $pz) * 180.0 / acos(-1.0)}]]
}

# wave.txt with every fixture of fixtures: loops gives each fixture {tv ti}. The voltage copy
# has 1 V from its summing node to its gate, the current copy 1 uA injected at the break.
# skip leaves a vector's columns out; bad replaces a field of the third row.
proc ::cases::loop_wave {path freqs fixtures vectors loops {skip {}} {bad {}}} {
    set header frequency
    foreach fixture $fixtures {
        foreach name [{*}$vectors $fixture] {
            if {$name ne $skip} { lappend header $name $name }
        }
    }
    set lines [list [join $header { }]]
    set row 0
    foreach f $freqs {
        set fields [list $f]
        foreach fixture $fixtures {
            lassign [dict get $loops $fixture] tv ti
            set a [lindex $tv $row]
            set b [lindex $ti $row]
            lassign [cdiv {-1.0 0.0} [list [expr {1.0 + [lindex $a 0]}] [lindex $a 1]]] nr ni
            lassign [cdiv {1e-6 0.0} [list [expr {1.0 + [lindex $b 0]}] [lindex $b 1]]] gr gi
            lappend fields [expr {1.0 + $nr}] $ni $nr $ni [expr {1e-6 - $gr}] [expr {-$gi}] $gr $gi
        }
        if {$bad ne {} && $row == 2} { lset fields 5 $bad }
        lappend lines [join $fields { }]
        incr row
    }
    write $path [join $lines \n]\n
}

proc ::cases::main {dir} {
    # Known biquads (codes: beta*64, alpha*16).
    impulse $dir/lat_m32_12.txt -0.5 0.75 10 64
    impulse $dir/lat_0_12.txt 0.0 0.75 10 64
    impulse $dir/lat_48_12.txt 0.75 0.75 10 64
    impulse $dir/lat_0_8.txt 0.0 0.5 10 64
    impulse $dir/lat_16_12_g99.txt 0.25 0.75 10 96 {g 0.99}
    impulse $dir/lat_0_12_swapped.txt 0.0 0.75 10 64 {swap 1}
    # Notch outputs that must not pass: stuck at ground, no response, leaking, reset only.
    impulse $dir/notch_dead.txt 0.0 0.75 10 32 {dead 0.0}
    impulse $dir/notch_flat.txt 0.0 0.75 10 32 {still 1}
    impulse $dir/notch_drift.txt 0.0 0.75 10 32 {drift 0.2e-3}
    impulse $dir/notch_reset.txt 0.0 0.75 10 32 {reset_only 1}
    # Broken files.
    impulse $dir/bad_base.txt 0.0 0.75 10 12
    edit $dir/bad_base.txt $dir/bad_garbled.txt 40 {string map {e-0 e-0.0} $line}
    edit $dir/bad_base.txt $dir/bad_nan.txt 41 {lreplace $line 4 4 nan}
    edit $dir/bad_base.txt $dir/bad_short_row.txt 42 {lrange $line 0 end-1}
    edit $dir/bad_base.txt $dir/bad_time.txt 43 {lreplace $line 0 0 [expr {[lindex $line 0] - 2e-6}]}
    edit $dir/bad_base.txt $dir/bad_column.txt 0 {string map {vnotch vnotch2} $line}
    set chan [open $dir/bad_base.txt r]
    set text [read $chan]
    close $chan
    write $dir/bad_cut.txt [string range $text 0 [expr {[string length $text] * 2 / 3 + 7}]]
    write $dir/bad_empty.txt ""
    # Carrier: tones at fs/4 (16 cycles) and fs/8 (8 cycles) in 64 samples.
    set window [carrier $dir/carrier_ideal.txt 0.0 0.75 {0.02 16 0.3 0.02 8 1.1} 4]
    write $dir/carrier_window.txt "$window\n"
    carrier $dir/carrier_fs8.txt 0.703125 0.75 {0.02 16 0.3 0.02 8 1.1} 4
    carrier $dir/carrier_one_tone.txt 0.0 0.75 {0.02 16 0.3} 4
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::cases::main [file dirname [file normalize [info script]]]
}
