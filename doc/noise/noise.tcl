# benlat noise estimate: tclsh doc/noise/noise.tcl [RUN_FOLDER]; writes doc/noise.rst.
# Sourced by the tests for its procedures alone.

namespace eval ::noise {
    variable boltzmann 1.380649e-23
    variable kelvin 300.15
    variable fs 1e6

    # The OTA's noise is integrated from here up. The bench's 1 GH loop inductor rings with
    # the stage's caps at 4 to 13 Hz and lifts the density there, so the flicker below this
    # frequency is extrapolated from the density at it (1/f) down to flicker_floor.
    variable band_low 1e3
    variable flicker_floor 10.0

    variable stages {d i g1 g0 qh qs s v bp n}

    # codes: beta code, alpha code and the largest input (V amplitude) of the datasheet's
    # plan estimate at that code
    variable codes {0 12 0.114 -32 12 0.066 48 12 0.114}
}

proc ::noise::fail {kind message} {
    return -code error -errorcode [list NOISE $kind] $message
}

# A drawn cap_cmim square of side w (um): 1.5 fF/um2 and 40 aF/um of edge.
proc ::noise::cmim {w} {
    return [expr {1.5e-15 * $w * $w + 4e-17 * 4 * $w}]
}

# Variance (V^2) of the voltage that a switch leaves on a capacitor when it opens.
proc ::noise::ktc {c} {
    variable boltzmann
    variable kelvin
    return [expr {$boltzmann * $kelvin / $c}]
}

# Integral of a density (V/rtHz) over frequency (Hz): the square of the density is taken
# as a power law between points, which is exact for white, 1/f and 1/f^2 stretches.
proc ::noise::integrate {freqs densities} {
    if {[llength $freqs] != [llength $densities] || [llength $freqs] < 2} {
        fail DATA "a spectrum needs two or more points and as many densities as frequencies"
    }
    set total 0.0
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        set s0 [expr {$d0 * $d0}]
        set s1 [expr {$d1 * $d1}]
        if {$f1 <= $f0} { fail DATA "frequency $f1 does not follow $f0" }
        if {$s0 == 0.0 || $s1 == 0.0} {
            set total [expr {$total + ($s0 + $s1) / 2.0 * ($f1 - $f0)}]
            continue
        }
        set r [expr {log($f1 / $f0)}]
        set m [expr {log($s1 / $s0) / $r}]
        if {abs($m + 1.0) < 1e-9} {
            set total [expr {$total + $s0 * $f0 * $r}]
        } else {
            set total [expr {$total + $s0 * $f0 / ($m + 1.0) * (exp(($m + 1.0) * $r) - 1.0)}]
        }
    }
    return $total
}

proc ::noise::number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        fail FILE "$where: '$text' is not a number"
    }
    return $text
}

# wrdata output of one noise run: frequency, output density, input density (V/rtHz).
proc ::noise::read_spectrum {path} {
    if {![file readable $path]} { fail FILE "no spectrum $path" }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set freqs {}
    set out {}
    set in {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq {}} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} { fail FILE "$path line $row has [llength $fields] fields, not 3" }
        lassign $fields f o i
        set f [number $f "$path line $row"]
        set o [number $o "$path line $row"]
        set i [number $i "$path line $row"]
        if {$o < 0 || $i < 0} { fail FILE "$path line $row: negative density" }
        if {[llength $freqs] && $f <= [lindex $freqs end]} { fail FILE "$path line $row: frequency does not rise" }
        lappend freqs $f
        lappend out $o
        lappend in $i
    }
    if {[llength $freqs] < 100} { fail FILE "$path holds [llength $freqs] points, fewer than 100" }
    return [dict create freq $freqs out $out in $in]
}

# The simulator's output: the operating-point line, each stage's integrated noise by
# source between its begin and end lines, and the switch check. Every source must read a
# number of zero or more, and the root sum of the sources must give the total: a
# negative or nan source is the trap of a switch fully on. A device's own line is not a
# source. For the kit's PSP devices it does not match the sum of its source lines, and
# it reads nonzero for OTAs that are not connected to the output.
proc ::noise::read_log {path} {
    variable stages
    if {![file readable $path]} { fail FILE "no simulator output $path" }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set result [dict create]
    set stage {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[regexp {^op (.*)$} $line - rest]} {
            foreach {name value} $rest { dict set result op $name [number $value "$path line $row"] }
        } elseif {[regexp {^begin (\S+)$} $line - stage]} {
            dict set result stage $stage sources 0
        } elseif {[regexp {^end (\S+)$} $line - name]} {
            if {$name ne $stage} { fail FILE "$path line $row: end of $name inside $stage" }
            set stage {}
        } elseif {[regexp {^switch (\S+)$} $line - value]} {
            dict set result switch [number $value "$path line $row"]
        } elseif {$stage ne {} && [regexp {^(\S.*?) = (\S+)$} $line - name value]} {
            set value [number [string trim $value] "$path line $row ($name)"]
            if {$value < 0} { fail FILE "$path line $row: $name is negative ($value)" }
            dict set result stage $stage sources [expr {[dict get $result stage $stage sources] + 1}]
            if {$name eq "onoise_total"} { dict set result stage $stage total $value }
            if {[string match onoise_total_* $name]} { lappend parts($stage) $name $value }
        } elseif {$stage ne {} && [string trim $line] ne {}} {
            fail FILE "$path line $row: '$line' is not a source of stage $stage"
        }
    }
    foreach name [array names parts] {
        set parents [dict create]
        foreach {source value} $parts($name) {
            set tail [string range $source [string last . $source] end]
            set at [expr {[string length $source] - [string length $tail]}]
            foreach index [lsearch -all [split $tail {}] _] {
                dict set parents [string range $source 0 [expr {$at + $index - 1}]] 1
            }
        }
        set sum 0.0
        foreach {source value} $parts($name) {
            if {![dict exists $parents $source]} { set sum [expr {$sum + $value * $value}] }
        }
        if {[dict exists $result stage $name total]} {
            set total [dict get $result stage $name total]
            if {abs(sqrt($sum) - $total) > 1e-3 * $total} {
                fail FILE "$path: stage $name's sources add to [format %.4g [expr {sqrt($sum)}]] V, its total is $total V"
            }
        }
    }
    if {$stage ne {}} { fail FILE "$path: stage $stage has no end line" }
    foreach name $stages {
        if {![dict exists $result stage $name total]} { fail FILE "$path: no onoise_total for stage $name" }
        if {[dict get $result stage $name sources] < 50} { fail FILE "$path: stage $name lists too few sources" }
        if {![dict exists $result op $name]} { fail FILE "$path: no operating point of stage $name" }
    }
    if {![dict exists $result switch]} { fail FILE "$path: no switch check" }
    return $result
}

# Sampled output noise of one OTA position: the output density integrated from band_low
# up, plus the flicker below it taken as 1/f from the density at band_low.
proc ::noise::sampled {spectrum} {
    variable band_low
    variable flicker_floor
    set freqs {}
    set dens {}
    foreach f [dict get $spectrum freq] d [dict get $spectrum out] {
        if {$f >= $band_low * 0.999} { lappend freqs $f; lappend dens $d }
    }
    set white [integrate $freqs $dens]
    set low [lindex $dens 0]
    set flicker [expr {$low * $low * [lindex $freqs 0] * log([lindex $freqs 0] / $flicker_floor)}]
    return [list $white $flicker]
}

# Density at the frequency nearest f.
proc ::noise::density_at {spectrum key f} {
    set best {}
    foreach x [dict get $spectrum freq] d [dict get $spectrum $key] {
        if {$best eq {} || abs(log($x / $f)) < $distance} { set best $d; set distance [expr {abs(log($x / $f))}] }
    }
    return $best
}

# One sample of the lattice as the stages compute it, with an error added at each stage's
# output where it is read. in: point -> value for this sample (x is the input).
# state: {q v s}, Q's state and the V and S levels held from the last phi2.
proc ::noise::lattice_step {beta alpha state in} {
    lassign $state q vheld sheld
    foreach point {x d i g1 g0 qr qi s v bp n} { set e($point) 0.0 }
    dict for {point value} $in { set e($point) $value }
    set half [expr {(1.0 - $beta) / 2.0}]

    # phi1
    set d [expr {$vheld + $e(d)}]
    set i [expr {-$d + $e(i)}]
    set qread [expr {$q + $e(qr)}]
    set g [expr {$half * ($vheld - $qread) + $e(g1)}]
    set notch [expr {($vheld + $sheld) / 2.0 + $e(n)}]

    # phi2
    set qnext [expr {$q + 2.0 * ($g - $e(g0)) + $e(qi)}]
    set s [expr {2.0 * $qread + 2.0 * $g + $i + $e(s)}]
    set v [expr {$e(x) + $alpha * ($e(x) - $s) + $e(v)}]
    set band [expr {(2.0 * $e(x) - $v - $s) / 2.0 + $e(bp)}]
    return [list [list $qnext $v $s] [dict create band $band notch $notch]]
}

# Impulse response at each output, the impulse given at sample 0 to the points of inject
# (point -> weight), run until it has died away. step: command prefix taking state and
# inputs, returning the new state and a dict of outputs.
proc ::noise::impulse {step init inject {limit 200000}} {
    set state $init
    set responses [dict create]
    set sums [dict create]
    set recent [dict create]
    for {set n 0} {$n < $limit} {incr n} {
        lassign [{*}$step $state [expr {$n == 0 ? $inject : {}}]] state outs
        dict for {name value} $outs {
            dict lappend responses $name $value
            set square [expr {$value * $value}]
            dict set sums $name [expr {[dict exists $sums $name] ? [dict get $sums $name] + $square : $square}]
            dict set recent $name [expr {[dict exists $recent $name] ? [dict get $recent $name] * 0.98 + $square : $square}]
        }
        if {$n < 64} continue
        set done 1
        dict for {name value} $recent {
            if {$value > 1e-16 * [dict get $sums $name] && $value > 1e-300} { set done 0 }
        }
        if {$done} { return $responses }
    }
    fail DATA "the impulse response from $inject has not died away after $limit samples"
}

# Sum of the squared impulse response at each output.
proc ::noise::energy {step init inject {limit 200000}} {
    set sums [dict create]
    dict for {name h} [impulse $step $init $inject $limit] {
        set total 0.0
        foreach value $h { set total [expr {$total + $value * $value}] }
        dict set sums $name $total
    }
    return $sums
}

# |H|^2 of an impulse response at frequency f (Hz) of the sample rate.
proc ::noise::power_gain {h f} {
    variable fs
    set w [expr {2.0 * acos(-1) * $f / $fs}]
    set re 0.0
    set im 0.0
    set k 0
    foreach value $h {
        set re [expr {$re + $value * cos($w * $k)}]
        set im [expr {$im - $value * sin($w * $k)}]
        incr k
    }
    return [expr {$re * $re + $im * $im}]
}

# Output variance of an OTA's noise, sampled once a clock at the stage, through the
# impulse response h. Above fs/2 the density folds into the band as white sampled noise
# and goes through the sum of h^2; below it the sequence keeps its spectrum and goes
# through |H|^2, the flicker below band_low through |H| at band_low.
proc ::noise::shaped {spectrum h} {
    variable fs
    variable band_low
    variable flicker_floor
    set below {}
    set above {}
    set low {}
    set high {}
    foreach f [dict get $spectrum freq] d [dict get $spectrum out] {
        if {$f < $band_low * 0.999} continue
        if {$f <= $fs / 2.0} {
            lappend below $f
            lappend low [expr {$d * sqrt([power_gain $h $f])}]
            set split [list $f $d]
        } else {
            if {![llength $high]} { lappend above [lindex $split 0]; lappend high [lindex $split 1] }
            lappend above $f
            lappend high $d
        }
    }
    set sum 0.0
    foreach value $h { set sum [expr {$sum + $value * $value}] }
    set gain [power_gain $h [lindex $below 0]]
    set first [lindex [dict get $spectrum out] [lsearch -exact [dict get $spectrum freq] [lindex $below 0]]]
    set flicker [expr {$first * $first * [lindex $below 0] * log([lindex $below 0] / $flicker_floor)}]
    return [expr {[integrate $below $low] + [integrate $above $high] * $sum + $flicker * $gain}]
}

# Capacitors of each reset stage (F): its feedback cap and every cap on its summing node's
# input side, all of which are sampled and then switched onto the node.
proc ::noise::stage_caps {} {
    set d [cmim 10]
    set u [cmim 20]
    set g [cmim 1.8]
    set a [cmim 4]
    return [dict create \
        d [list $d $d] i [list $d $d] g1 [list [expr {128 * $g}] [expr {128 * $g}]] \
        s [list $u [expr {5 * $u}]] v [list [expr {16 * $a}] [expr {31 * $a}]] \
        bp [list [expr {2 * $d}] [expr {4 * $d}]] n [list [expr {2 * $u}] [expr {2 * $u}]]]
}

# The sources: stage, kind, variance (V^2) at its injection, injection points (point ->
# weight), and for an OTA the position whose spectrum it takes with its weight.
# ota: position -> {sampled output variance, spectrum} from the simulator.
proc ::noise::sources {ota} {
    set rows {}
    set point [dict create d d i i g1 g1 s s v v bp bp n n]
    dict for {stage caps} [stage_caps] {
        lassign $caps cf ctop
        set at [list [dict get $point $stage] 1.0]
        set sample [expr {[ktc $ctop] * ($ctop / $cf) * ($ctop / $cf)}]
        lappend rows [list $stage sampled $sample $at {}]
        lappend rows [list $stage transfer $sample $at {}]
        lappend rows [list $stage reset [ktc $cf] $at {}]
        lappend rows [list $stage ota [lindex [dict get $ota $stage] 0] $at [list $stage 1.0]]
    }

    # Q: the offset-storage cap Cs, the 2G branch CI and the feedback cap CF. What is
    # sampled on Cs shifts x in phi2 and reaches q with (CI + Cs)/CF; the charge that the
    # feedback switch splits between CF and Cs reaches it with 3/Cs - 1/CF; what is left on
    # CI's top plate with 1/CF. Each adds to q once a clock and is integrated.
    set cf [cmim 20]
    set cs $cf
    set ci [expr {2 * $cf}]
    set series [expr {$cf * $cs / ($cf + $cs)}]
    set sampled [expr {[ktc $cs] * pow(($ci + $cs) / $cf, 2) \
        + [ktc $series] * $series * $series * pow(3.0 / $cs - 1.0 / $cf, 2) \
        + [ktc $ci] * pow($ci / $cf, 2)}]
    lappend rows [list q sampled $sampled {qi 1.0} {}]
    lappend rows [list q transfer [expr {[ktc $ci] * pow($ci / $cf, 2)}] {qi 1.0} {}]

    # Q's OTA: in phi2 its input moves by the output noise times the loop's feedback
    # factor, which CI carries into q (CI/CF); in phi1 the output noise is on q as G and S
    # read it, and its input part, left on Cs, is taken out of the state once.
    set fstep [expr {$cf / ($cf + $ci + 20e-15)}]
    set fhold [expr {$cf / ($cf + $cs + 10e-15)}]
    set weight [expr {$fstep * $ci / $cf}]
    lappend rows [list q ota_phi2 [expr {[lindex [dict get $ota qs] 0] * $weight * $weight}] {qi 1.0} [list qs $weight]]
    lappend rows [list q ota_phi1 [lindex [dict get $ota qh] 0] [list qr 1.0 qi [expr {-$fhold}]] {qh 1.0}]

    # G in reset: Q takes g's reset level, with this OTA noise, as g0
    lappend rows [list g0 ota [lindex [dict get $ota g0] 0] {g0 1.0} {g0 1.0}]
    return $rows
}

# The output noise at each code: {code alpha amplitude rows} with each row {stage kind
# variance band notch}, all in V^2.
proc ::noise::budget {ota} {
    variable codes
    set result {}
    foreach {code alpha amplitude} $codes {
        set beta [expr {$code / 64.0}]
        set a [expr {$alpha / 16.0}]
        set rows {}
        foreach row [sources $ota] {
            lassign $row stage kind variance inject position
            set responses [impulse [list ::noise::lattice_step $beta $a] {0.0 0.0 0.0} $inject]
            set out [list $stage $kind $variance]
            foreach output {band notch} {
                set h [dict get $responses $output]
                if {[llength $position]} {
                    lassign $position name weight
                    lappend out [expr {[shaped [lindex [dict get $ota $name] 1] $h] * $weight * $weight}]
                } else {
                    set sum 0.0
                    foreach value $h { set sum [expr {$sum + $value * $value}] }
                    lappend out [expr {$variance * $sum}]
                }
            }
            lappend rows $out
        }
        lappend result [list $code $alpha $amplitude $rows]
    }
    return $result
}

# The run folder: a one-thread .spiceinit and a deck that puts the typical corner's
# model lines in front of doc/noise/stages.sp.
proc ::noise::prepare {dir root} {
    if {![info exists ::env(PDK_ROOT)]} { fail SETUP "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $kit]} { fail SETUP "no ngspice models under $kit" }
    file mkdir $dir
    set chan [open [file join $dir .spiceinit] w]
    puts $chan "set num_threads=1\nset ng_nomodcheck\nset wr_singlescale"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} { puts $chan "osdi $kit/osdi/$model.osdi" }
    close $chan
    set chan [open [file join $dir deck.sp] w]
    puts $chan "* benlat noise at tt, 3.3 V, 27 C"
    puts $chan ".lib $kit/models/cornerMOShv.lib mos_tt"
    puts $chan ".lib $kit/models/cornerRES.lib res_typ"
    puts $chan ".lib $kit/models/cornerCAP.lib cap_typ"
    puts $chan ".temp 27\n.param vdd=3.3"
    puts $chan ".include [file join $root doc noise stages.sp]"
    puts $chan ".end"
    close $chan
}

proc ::noise::simulate {dir} {
    foreach name [glob -nocomplain -directory $dir spectrum_*.txt out.txt err.txt] { file delete $name }
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b deck.sp >out.txt 2>err.txt} message]
    cd $here
    if {$failed} { fail RUN "ngspice failed in $dir: $message" }
    set chan [open [file join $dir err.txt] r]
    set text [read $chan]
    close $chan
    set chan [open [file join $dir out.txt] r]
    append text [read $chan]
    close $chan
    set found [::runner::log_errors $text]
    if {[llength $found]} { fail RUN "ngspice printed: [lindex $found 0]" }
}

# Read the run and check it: every OTA biased, the switch reading kT/C, a plausible
# input density. Returns the sampled variance of every OTA position and the figures.
proc ::noise::measure {dir} {
    variable stages
    set log [read_log [file join $dir out.txt]]
    set figures [dict create]
    dict for {name level} [dict get $log op] {
        if {$name ne "sw" && abs($level - 1.65) > 0.05} { fail CHECK "stage $name sits at $level V, not near vref" }
    }
    set want [ktc [cmim 25.8]]
    set got [expr {pow([dict get $log switch], 2)}]
    if {abs($got / $want - 1.0) > 0.03} {
        fail CHECK "the switch onto 1 pF reads [format %.4g [expr {sqrt($got)}]] V rms, not kT/C ([format %.4g [expr {sqrt($want)}]])"
    }
    dict set figures switch [list [expr {sqrt($got)}] [expr {sqrt($want)}]]
    foreach stage $stages {
        set spectrum [read_spectrum [file join $dir spectrum_$stage.txt]]
        lassign [sampled $spectrum] white flicker
        dict set ota $stage [list [expr {$white + $flicker}] $spectrum]
        dict set figures stage $stage [list $white $flicker [dict get $log stage $stage total]]
        if {$stage eq "d"} {
            foreach f {1e4 1e6 1e7} { dict set figures density $f [density_at $spectrum in $f] }
        }
    }
    set white [dict get $figures density 1e7]
    if {$white < 3e-9 || $white > 1e-7} { fail CHECK "the OTA's input density at 10 MHz is $white V/rtHz" }
    return [list $ota $figures]
}

proc ::noise::uv {variance} { return [format %.0f [expr {sqrt($variance) * 1e6}]] }

proc ::noise::label {stage kind} {
    set names {d D i I g1 G g0 G q Q s S v V bp BP n N}
    set kinds {
        sampled {kT/C left on the input caps}
        transfer {switches during the transfer (bound)}
        reset {reset of the feedback cap}
        ota OTA
        ota_phi1 {OTA in phi1, on q as read}
        ota_phi2 {OTA in phi2, integrated}
    }
    set text [dict get $kinds $kind]
    if {$stage eq "q" && $kind eq "sampled"} { set text {kT/C left on Cs, CF and CI, integrated} }
    if {$stage eq "q" && $kind eq "transfer"} { set text {switches of CI during the transfer, integrated (bound)} }
    if {$stage eq "g0"} { set text {OTA in reset, taken by Q as g0} }
    return [list [dict get $names $stage] $text]
}

proc ::noise::group {kind} {
    switch -- $kind {
        sampled - reset { return ktc }
        transfer { return transfer }
        default { return ota }
    }
}

proc ::noise::write_doc {path command run stamp figures budget} {
    variable band_low
    variable flicker_floor
    set lines {}
    lappend lines "benlat noise estimate" "=====================" ""
    lappend lines ".. Generated by ``$command`` from its ngspice run in ``$run`` ($stamp); do not edit."
    lappend lines ""
    lappend lines "ngspice has no periodic noise analysis and its devices are silent in a transient run,"
    lappend lines "so the noise of the filter is an estimate. Every source is sampled noise, added once a"
    lappend lines "clock at the output of the stage where it arises and carried to vband and vnotch by the"
    lappend lines "ideal lattice. The lattice is written as the stages compute it (``doc/design.rst``,"
    lappend lines "section Stages and phases), one phase after another, so each source enters where the"
    lappend lines "next stage reads it. A white source's output variance is its variance times the sum of"
    lappend lines "the squared impulse response from its stage to the output."
    lappend lines ""
    lappend lines "Two parts are hand arithmetic: the kT/C of every capacitor that a switch isolates,"
    lappend lines "referred to its stage's output by the charge equations, and the noise of the switches"
    lappend lines "while a stage transfers its charge, which is bounded by one more kT/C of the same caps."
    lappend lines "The third part comes from ngspice's ``.noise`` with the kit's devices at tt, 3.3 V and"
    lappend lines "27 C: each OTA of the lattice, on its bias, closed by its stage's caps and loaded as in its"
    lappend lines "valid phase (``doc/noise/stages.sp``, schematic). Its output density is integrated from"
    lappend lines "[format %g $band_low] Hz up, so the closed stage sets its bandwidth. Below [format %g $band_low] Hz the bench's 1 GH DC loop"
    lappend lines "rings with the caps, so the flicker there is extrapolated as 1/f from the density at"
    lappend lines "[format %g $band_low] Hz down to [format %g $flicker_floor] Hz (a record of 0.1 s). What lies above fs/2 folds into the band"
    lappend lines "as white noise. What lies below keeps its spectrum and goes through the squared"
    lappend lines "magnitude of the lattice's transfer from that stage. The stage fixtures carry no switch,"
    lappend lines "so the OTA and its bias are their only sources."
    lappend lines ""
    lappend lines "Results"
    lappend lines "-------"
    lappend lines ""
    lappend lines ".. list-table:: Output noise and dynamic range at tt (estimate)"
    lappend lines "   :header-rows: 1" ""
    lappend lines "   * - beta, alpha code" "     - output" "     - kT/C (uV rms)" "     - switches, bound (uV rms)" \
        "     - OTAs (uV rms)" "     - total (uV rms)" "     - largest input (mV)" "     - dynamic range (dB)"
    foreach entry $budget {
        lassign $entry code alpha amplitude rows
        foreach output {band notch} index {3 4} name {vband vnotch} {
            set sums [dict create ktc 0.0 transfer 0.0 ota 0.0]
            foreach row $rows {
                set kind [lindex $row 1]
                dict set sums [group $kind] [expr {[dict get $sums [group $kind]] + [lindex $row $index]}]
            }
            set total [expr {[dict get $sums ktc] + [dict get $sums transfer] + [dict get $sums ota]}]
            set range [expr {20.0 * log10($amplitude / sqrt(2.0) / sqrt($total))}]
            dict set summary $code $name [list $total $range]
            lappend lines "   * - $code, $alpha" "     - $name" "     - [uv [dict get $sums ktc]]" \
                "     - [uv [dict get $sums transfer]]" "     - [uv [dict get $sums ota]]" "     - [uv $total]" \
                "     - [format %.0f [expr {$amplitude * 1e3}]]" "     - [format %.1f $range]"
        }
    }
    lappend lines ""
    lappend lines "The dynamic range is the largest input's rms over the output noise, both at the output,"
    lappend lines "since the bandpass gain at the centre and the notch's passband gain are 1. The largest"
    lappend lines "input is the plan's estimate of the datasheet, which keeps every node within vref +- 0.8 V."
    lappend lines "Without the switch bound the totals fall to the root sum of the other two columns."
    lappend lines ""
    lappend lines ".. list-table:: Sources at beta 0, alpha 12 (uV rms)"
    lappend lines "   :header-rows: 1" ""
    lappend lines "   * - stage" "     - source" "     - at the stage" "     - at vband" "     - at vnotch"
    lassign [lindex $budget 0] - - - rows
    foreach row $rows {
        lassign $row stage kind variance band notch
        lassign [label $stage $kind] name text
        lappend lines "   * - $name" "     - $text" "     - [uv $variance]" "     - [uv $band]" "     - [uv $notch]"
    }
    lappend lines ""
    lappend lines "Q's sources enter its state and are integrated by the inner loop; the column at the"
    lappend lines "stage gives what one clock adds. G's reset level g0 reaches Q alone, with a weight of -2."
    lappend lines ""
    lappend lines "OTA positions"
    lappend lines "-------------"
    lappend lines ""
    lappend lines ".. list-table:: Sampled output noise of each OTA in its valid phase (``.noise``, tt, schematic)"
    lappend lines "   :header-rows: 1" ""
    lappend lines "   * - position" "     - above [format %g $band_low] Hz (uV rms)" "     - flicker below (uV rms)"
    set positions {d {D, phi1} i {I, phi1} g1 {G, phi1} g0 {G in reset} qh {Q holding, phi1} qs {Q stepping, phi2} s {S, phi2} v {V, phi2} bp {BP, phi2} n {N, phi1}}
    dict for {stage text} $positions {
        lassign [dict get $figures stage $stage] white flicker
        lappend lines "   * - $text" "     - [uv $white]" "     - [uv $flicker]"
    }
    lappend lines ""
    set density [dict get $figures density]
    lappend lines "The OTA's input-referred density (D's position) is [format %.1f [expr {[dict get $density 1e7] * 1e9}]] nV/rtHz at 10 MHz,"
    lappend lines "[format %.1f [expr {[dict get $density 1e6] * 1e9}]] nV/rtHz at 1 MHz and [format %.0f [expr {[dict get $density 1e4] * 1e9}]] nV/rtHz at 10 kHz. Every source that ``.noise`` lists"
    lappend lines "reads zero or more, and their root sum gives each total. A reset switch (4 um, gate at"
    lassign [dict get $figures switch] got want
    lappend lines "vdd, at mid-rail) onto a 1 pF cap_cmim reads [format %.1f [expr {$got * 1e6}]] uV rms against kT/C = [format %.1f [expr {$want * 1e6}]] uV,"
    lappend lines "so the kit's switches do not read low in ``.noise``."
    lappend lines ""
    lappend lines "Approximations"
    lappend lines "--------------"
    lappend lines ""
    lappend lines "The switch bound takes one kT/C for every cap on a summing node's input side, enabled or"
    lappend lines "not, since a disabled group also sits on the node through a switch that stays on. The OTA"
    lappend lines "fixtures hold the loads of beta 0, alpha 12 for every code. They leave out the valid"
    lappend lines "phase's switches, whose resistance would move the OTA's band a little."
    lappend lines ""
    lappend lines "Q follows the charge equations of its offset storage (``doc/design.rst``, section Offset"
    lappend lines "storage). What Cs samples at the end of phi1 shifts x in phi2 and reaches q with a weight"
    lappend lines "of (CI + Cs)/CF = 3. The charge that the feedback switch splits between CF and Cs is taken"
    lappend lines "as kT times their series capacitance, and reaches q with 3/Cs - 1/CF."
    lappend lines ""
    lappend lines "Correlation between the OTAs through their shared bias is ignored. The noise is not"
    lappend lines "measured on the transistor lattice, and no figure here is a sign-off row."
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
    return $summary
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    source [file join $root lib runner.tcl]
    set dir [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build noise]}]]
    if {[string first $root/ $dir/] == 0 && [string first $root/build/ $dir/] != 0} {
        puts stderr "run the noise deck outside the source tree (build/ or a run folder)"
        exit 1
    }
    if {[catch {
        ::noise::prepare $dir $root
        ::noise::simulate $dir
        lassign [::noise::measure $dir] ota figures
        set budget [::noise::budget $ota]
        set run [expr {[string first $root/ $dir] == 0 ? [string range $dir [string length $root/] end] : $dir}]
        if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { set commit "no git commit" }
        set stamp "tree at $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
        set summary [::noise::write_doc [file join $root doc noise.rst] "tclsh doc/noise/noise.tcl" $run $stamp $figures $budget]
    } message]} {
        puts stderr "noise: $message"
        exit 1
    }
    dict for {code outputs} $summary {
        dict for {name pair} $outputs {
            lassign $pair total range
            puts [format "beta %3d  %-6s  %6.0f uV rms  dynamic range %.1f dB" $code $name [expr {sqrt($total) * 1e6}] $range]
        }
    }
}
