# The exact lattice that best fits a measured bandpass impulse response: gamma's scale, alpha,
# a gain and an offset by least squares, and what is left over. At the top codes the DTFT's
# peak reads a few uV of slow residue as a centre shift; the fit's centre does not.
# Usage: tclsh benches/lattice_fit.tcl WAVE BETA_CODE ALPHA_CODE SETTLE AMP [LENGTH]  (a
# top-code or sweep run's wave.txt; SETTLE is the input sample's clock, AMP its size in V)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

namespace eval ::fit {}

# Bandpass impulse response of the exact lattice, n samples.
proc ::fit::bandpass {beta alpha n} {
    set c [expr {$beta * (1.0 + $alpha)}]
    lassign {0.0 0.0 0.0 0.0} x1 x2 y1 y2
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$i == 0 ? 1.0 : 0.0}]
        set y [expr {$alpha * $x - $c * $x1 + $x2 + $c * $y1 - $alpha * $y2}]
        lappend out [expr {($x - $y) / 2.0}]
        lassign [list $x1 $x $y1 $y] x2 x1 y2 y1
    }
    return $out
}

# Gain g and offset c of measured = g h + c over the samples after the first (the direct
# path), and the sum of squared residues.
proc ::fit::linear {h measured} {
    set n 0
    lassign {0.0 0.0 0.0 0.0} sh sm shh shm
    foreach a [lrange $h 1 end] b [lrange $measured 1 end] {
        incr n
        set sh [expr {$sh + $a}]
        set sm [expr {$sm + $b}]
        set shh [expr {$shh + $a * $a}]
        set shm [expr {$shm + $a * $b}]
    }
    set det [expr {$n * $shh - $sh * $sh}]
    if {$det == 0.0} { measure::fail INVALID "the lattice's response is flat" }
    set g [expr {($n * $shm - $sh * $sm) / $det}]
    set c [expr {($sm - $g * $sh) / $n}]
    set r 0.0
    foreach a [lrange $h 1 end] b [lrange $measured 1 end] { set r [expr {$r + ($b - $g * $a - $c) ** 2}] }
    return [list $g $c $r]
}

# Best {scale alpha gain offset rms} for gamma = scale (1 - beta): a grid of +-6 % and
# +-0.02, then a finer one around its best point.
proc ::fit::lattice {measured beta alpha} {
    set gamma [expr {1.0 - $beta}]
    set n [llength $measured]
    set best {}
    foreach {span step} {0.06 0.002 0.004 0.0002} {
        set k0 [expr {$best eq {} ? 1.0 : [lindex $best 1]}]
        set a0 [expr {$best eq {} ? $alpha : [lindex $best 2]}]
        for {set i -30} {$i <= 30} {incr i} {
            set k [expr {$k0 + $i * $span / 30.0}]
            for {set j -10} {$j <= 10} {incr j} {
                set a [expr {$a0 + $j * $step}]
                if {$a <= 0.0 || $a >= 1.0} continue
                lassign [linear [bandpass [expr {1.0 - $k * $gamma}] $a $n] $measured] g c r
                if {$best eq {} || $r < [lindex $best 0]} { set best [list $r $k $a $g $c] }
            }
        }
    }
    lassign $best r k a g c
    return [list $k $a $g $c [expr {sqrt($r / ($n - 1))}]]
}

proc ::fit::main {argv} {
    lassign $argv path code alpha_code settle nominal length
    if {$nominal eq {}} { puts stderr "usage: tclsh benches/lattice_fit.tcl WAVE BETA_CODE ALPHA_CODE SETTLE AMP \[LENGTH\]"; exit 1 }
    if {$length eq {}} { set length 64 }
    set measure::settle $settle
    set wave [measure::read_wave $path]
    set imp [measure::impulse [measure::sample $wave] [measure::step_time] $length $nominal]
    set beta [expr {$code / 64.0}]
    set alpha [expr {$alpha_code / 16.0}]
    lassign [lattice [dict get $imp bp] $beta $alpha] k a g c rms
    set w0 [measure::ideal_w0 $beta]
    set fitted [expr {acos(1.0 - $k * (1.0 - $beta))}]
    set r [measure::response [dict get $imp bp] [dict get $imp notch]]
    set amp [dict get $imp amp]
    puts [format "gamma scale %.4f, alpha %.4f, gain %.4f, offset %+.2f uV, residue %.2f uV rms" \
        $k $a $g [expr {$c * $amp * 1e6}] [expr {$rms * $amp * 1e6}]]
    puts [format "centre of the fitted lattice %+.3f %%, DTFT peak %+.3f %%" \
        [expr {($fitted - $w0) / $w0 * 100.0}] [expr {([dict get $r f0] - $w0) / $w0 * 100.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::fit::main $::argv
}
