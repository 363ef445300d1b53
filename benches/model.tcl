# benlat model bench: the model's parameters from block runs, a whole-core impulse run, and
# the model in Icarus and Verilator against it, at one corner.
# Usage: tclsh benches/model.tcl [gains]  (a signoff command bench). With gains it is the
# short bench of the OTA gains that the model takes: the block runs and the model in both
# simulators on their parameters, without the whole-core run.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib runner.tcl]
source [file join $root benches lattice.tcl]
source [file join $root lib loop.tcl]

namespace eval ::model {
    # Code of the comparison: beta -0.5 puts the inner loop's G at its largest weight of the
    # lattice bench's codes (gamma 1.5), the one most sensitive to G's and Q's settling, and
    # its centre at 0.67 pi leaves long skirts on both sides of the band.
    variable beta -32
    variable alpha 12
    variable samples 80
    # comparison band and grid (rad/sample)
    variable band {0.05 0.95}
    variable points 2000
    # Icarus and Verilator must agree to rounding.
    variable agree 1e-9
    # stages: fixture name in benches/ota.sp, model parameter suffix, time to settle in the
    # phase (s). Every phase is 488 ns high at tt less about 12 ns to the sampling edge; Q's
    # top plate leaves its summing node at p2r's fall, 191 ns into phi2 (clock bench, tt).
    variable stages {
        d D 476e-9
        i I 476e-9
        g G 476e-9
        q Q 191e-9
        s S 476e-9
        v V 476e-9
        b BP 476e-9
        n N 476e-9
    }
    # OTA input gate capacitance on G's summing node, an estimate: the extraction holds the
    # wiring but not the device's own gate.
    variable gate_ff 20.0
}

proc ::model::fail {kind message} {
    return -code error -errorcode [list MODEL $kind] $message
}

# Gains (dB) and crossovers (Hz) from the OTA deck's data (benches/ota.sp's fixtures, read as
# the ota bench reads them): a dict stage -> {gain_db fc_hz}, the gain the least over three
# output levels with the loop closed at DC, the crossover that of the mid-rail loop.
proc ::model::ota_figures {path} {
    set out [dict create]
    dict for {stage entry} [loop::stages [loop::all [loop::data $path]]] {
        lassign $entry gain pm fc
        dict set out $stage [list $gain $fc]
    }
    return $out
}

# Capacitance (F) of a kit cap_cmim: area at cap_carea, edge at 40 aF/um.
proc ::model::cmim {w l carea} {
    set w [expr {$w * 1e6}]
    set l [expr {$l * 1e6}]
    return [expr {$carea * $w * $l + 40e-18 * 2.0 * ($w + $l)}]
}

# SPICE number with a scale suffix, in SI units.
proc ::model::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> value unit]} {
        fail NETLIST "'$text' is not a SPICE number"
    }
    if {$unit eq {}} { return [expr {double($value)}] }
    return [expr {$value * [dict get $scales [string tolower $unit]]}]
}

# cap_carea of the header's cap_cmim corner section.
proc ::model::carea {header} {
    set chan [open $header r]
    set text [read $chan]
    close $chan
    if {![regexp -line {^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)} $text -> lib section]} {
        fail NETLIST "$header names no cornerCAP.lib section"
    }
    set chan [open $lib r]
    set text [read $chan]
    close $chan
    set pattern "(?wi)^\\.lib\\s+[string map {. \\.} $section]\\s*\$(.*?)^\\.endl"
    if {![regexp $pattern $text -> part] || ![regexp -line {^\.param\s+cap_carea\s*=\s*(\S+)} $part -> value]} {
        fail NETLIST "$lib has no cap_carea in section $section"
    }
    return [spice_value $value]
}

# The gamma array of the extracted bl_beta: capacitance (F) from G's summing node x to each
# group's bottom plate e0..e6, to the unit always on (one) and to the output g (the feedback
# cap), each with its wiring, and the rest of x's capacitance. Returns a dict with keys
# one e0 .. e6 fb other.
# Inner nets are found by their connections, since an extraction need not keep their names:
# x is the top plate of the cap_cmim units on the port g, each group is the net with 2^k
# units from x, and of the two single units e0 is the one that b0's switch ties to vref.
proc ::model::gamma_caps {netlist carea} {
    if {![file readable $netlist]} { fail NETLIST "can't read $netlist" }
    set chan [open $netlist r]
    set lines [split [read $chan] \n]
    close $chan
    set inside 0
    set seen 0
    set units {}
    set wires {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq "bl_beta"} { set inside 1; incr seen; continue }
        if {!$inside} continue
        if {$key eq ".ends"} { set inside 0; continue }
        if {[string match x* $key] && [lindex $words 3] eq "cap_cmim"} {
            set w {}
            set l {}
            foreach word [lrange $words 4 end] {
                regexp -nocase {^w=(\S+)$} $word -> w
                regexp -nocase {^l=(\S+)$} $word -> l
            }
            if {$w eq {} || $l eq {}} { fail NETLIST "cap_cmim without w or l: $line" }
            lappend units [lindex $words 1] [lindex $words 2] [cmim [spice_value $w] [spice_value $l] $carea]
        } elseif {[string match c* $key]} {
            lappend wires [lindex $words 1] [lindex $words 2] [spice_value [lindex $words 3]]
        } elseif {[string match x* $key] && [string match -nocase *mos [lindex $words 5]]} {
            lappend devices [lrange $words 1 3]
        }
    }
    if {$seen != 1} { fail NETLIST "$netlist holds $seen definitions of bl_beta, not 1" }

    # x: the net with the most units on g
    set count [dict create]
    foreach {a b c} $units {
        if {$a eq "g" && $b ne "g"} { dict incr count $b }
        if {$b eq "g" && $a ne "g"} { dict incr count $a }
    }
    set x {}
    set most 0
    dict for {net n} $count { if {$n > $most} { set most $n; set x $net } }
    if {$x eq {}} { fail NETLIST "bl_beta in $netlist has no cap_cmim on g" }

    # units from x, by net
    set nets [dict create]
    foreach {a b c} $units {
        if {$a ne $x && $b ne $x} continue
        set other [expr {$a eq $x ? $b : $a}]
        if {$other eq $x} continue
        dict update nets $other entry { lassign [expr {[info exists entry] ? $entry : {0 0.0}}] n total }
        dict set nets $other [list [incr n] [expr {$total + $c}]]
    }
    set names [dict create g fb]
    set singles {}
    dict for {net entry} $nets {
        set n [lindex $entry 0]
        if {$net eq "g"} continue
        if {$n == 1} { lappend singles $net; continue }
        set k [expr {round(log($n) / log(2))}]
        if {$n == (1 << $k) && $k >= 1 && $k <= 6} {
            if {[dict exists [lreverse $names] e$k]} { fail NETLIST "bl_beta in $netlist has two nets of $n units on x" }
            dict set names $net e$k
        }
    }
    if {[llength $singles] != 2} { fail NETLIST "bl_beta in $netlist has [llength $singles] single units on x, not 2" }
    set gated {}
    foreach single $singles {
        foreach device $devices {
            lassign $device drain gate source
            if {$gate eq "b0" && [lsort [list $drain $source]] eq [lsort [list $single vref]]} { lappend gated $single; break }
        }
    }
    if {[llength $gated] != 1} { fail NETLIST "bl_beta in $netlist: [llength $gated] single units tied to vref by a device on b0, not 1" }
    dict set names [lindex $gated 0] e0
    dict set names [lindex $singles [expr {1 - [lsearch $singles [lindex $gated 0]]}]] one

    set caps [dict create]
    foreach name {one e0 e1 e2 e3 e4 e5 e6 fb other} { dict set caps $name 0.0 }
    foreach {a b c} [concat $units $wires] {
        if {$a ne $x && $b ne $x} continue
        set other [expr {$a eq $x ? $b : $a}]
        if {$other eq $x} continue
        set name [expr {[dict exists $names $other] ? [dict get $names $other] : "other"}]
        dict set caps $name [expr {[dict get $caps $name] + $c}]
    }
    foreach name {one e0 e1 e2 e3 e4 e5 e6 fb} {
        if {[dict get $caps $name] <= 0.0} { fail NETLIST "bl_beta in $netlist has no capacitance from x to $name" }
    }
    return $caps
}

# Model parameters (name -> value) from the OTA figures and the gamma array.
proc ::model::parameters {ota caps} {
    variable stages
    variable gate_ff
    set out [dict create]
    set pi [expr {acos(-1.0)}]
    foreach {stage suffix window} $stages {
        lassign [dict get $ota $stage] gain_db fc
        dict set out GAIN_$suffix [expr {pow(10.0, $gain_db / 20.0)}]
        dict set out RES_$suffix [expr {exp(-$window * 2.0 * $pi * $fc)}]
    }
    set array 0.0
    foreach {name parameter} {one CG_ONE e0 CG_0 e1 CG_1 e2 CG_2 e3 CG_3 e4 CG_4 e5 CG_5 e6 CG_6 fb CG_FB} {
        set c [dict get $caps $name]
        dict set out $parameter [expr {$c * 1e15}]
        if {$name ne "fb"} { set array [expr {$array + $c}] }
    }
    set fb [dict get $caps fb]
    dict set out FB_G [expr {$fb / ($fb + $array + [dict get $caps other] + $gate_ff * 1e-15)}]
    return $out
}

# gamma of a beta code from the array's parameters, as bl_model takes it: the unit always on,
# groups 0..5 for a low bit and group 6 for a high bit, over half the feedback cap.
proc ::model::gamma {parameters code} {
    set bits [expr {$code & 0x7f}]
    set on [dict get $parameters CG_ONE]
    for {set k 0} {$k < 6} {incr k} {
        if {!(($bits >> $k) & 1)} { set on [expr {$on + [dict get $parameters CG_$k]}] }
    }
    if {($bits >> 6) & 1} { set on [expr {$on + [dict get $parameters CG_6]}] }
    return [expr {2.0 * $on / [dict get $parameters CG_FB]}]
}

# bl_model_run.svh for the harness: the run's codes, stimulus, output and parameters.
proc ::model::run_header {parameters beta alpha count} {
    set lines [list \
        "localparam integer SAMPLES = $count;" \
        "localparam real TCLEAR_NS = [format %.17g [expr {$measure::clear * $measure::period * 1e9}]];" \
        "localparam real TSTEP_NS = [format %.17g [expr {[measure::step_time] * 1e9}]];" \
        "localparam real STEP_V = $measure::step_amp;" \
        "localparam logic \[6:0\] CODE_B = 7'd[expr {$beta & 0x7f}];" \
        "localparam logic \[3:0\] CODE_A = 4'd$alpha;" \
        "localparam OUTPUT = \"model.txt\";"]
    set pairs {}
    dict for {name value} $parameters { lappend pairs ".$name\([format %.17g $value]\)" }
    lappend lines "`define BL_MODEL_PARAMS [join $pairs {, }]"
    return [join $lines \n]\n
}

# Compile and run the harness in one simulator, in its own folder; returns model.txt's path.
proc ::model::simulate {simulator dir root header} {
    file mkdir $dir
    set chan [open [file join $dir bl_model_run.svh] w]
    puts -nonewline $chan $header
    close $chan
    set sources [list [file join $root model bl_model.sv] [file join $root model bl_model_tb.sv]]
    file delete [file join $dir model.txt]
    set here [pwd]
    cd $dir
    set failed [catch {
        switch $simulator {
            icarus {
                exec iverilog -g2012 -Wall -I . -o bl_model_tb.vvp {*}$sources >& compile.log
                exec vvp -n bl_model_tb.vvp >& run.log
            }
            verilator {
                exec verilator --binary --timing -Wall -I. --top-module bl_model_tb -Mdir obj \
                    -o bl_model_tb {*}$sources >& compile.log
                exec [file join obj bl_model_tb] >& run.log
            }
        }
    } message]
    cd $here
    if {$failed} { fail SIM "$simulator failed: $message; see $dir" }
    return [file join $dir model.txt]
}

# Samples of a model run (the harness's "time x bp notch"), as measure::sample gives them.
proc ::model::read_output {path} {
    set wave [measure::read_wave $path {time x bp notch}]
    return [dict create t [dict get $wave time] x [dict get $wave x] bp [dict get $wave bp] notch [dict get $wave notch]]
}

# Largest relative difference of two runs' sample lists, over every column.
proc ::model::disagreement {a b} {
    set worst 0.0
    foreach name {t x bp notch} {
        set la [dict get $a $name]
        set lb [dict get $b $name]
        if {[llength $la] != [llength $lb]} { fail DIFFER "$name has [llength $la] samples in one run and [llength $lb] in the other" }
        foreach u $la v $lb {
            set scale [expr {max(abs($u), abs($v), 1e-12)}]
            set worst [expr {max($worst, abs($u - $v) / $scale)}]
        }
    }
    return $worst
}

# Largest |dB difference| of |H_bp| between two impulse responses over lo..hi (fractions
# of pi) on a grid of points + 1. Returns a dict: err_db (model over transistors, the
# signed value at the worst point), at (rad/sample).
proc ::model::bp_error {model transistors lo hi points} {
    set pi [expr {acos(-1.0)}]
    set worst -1.0
    set signed 0.0
    set at {}
    for {set k 0} {$k <= $points} {incr k} {
        set w [expr {$pi * ($lo + ($hi - $lo) * $k / $points)}]
        set m [measure::magnitude $model $w]
        set t [measure::magnitude $transistors $w]
        if {$m <= 0.0 || $t <= 0.0} { fail INVALID "bandpass magnitude is zero at [format %.4f $w] rad/sample" }
        set d [expr {[measure::db $m] - [measure::db $t]}]
        if {abs($d) > $worst} { set worst [expr {abs($d)}]; set signed $d; set at $w }
    }
    return [dict create err_db $worst signed_db $signed at $at]
}

# The model's parameters from the OTA deck's data and the extracted gamma array: a dict with
# ota (the figures of ota_figures) and parameters.
proc ::model::block_parameters {ota_wave header netlist} {
    set ota [ota_figures $ota_wave]
    set parameters [parameters $ota [gamma_caps $netlist [carea $header]]]
    return [dict create ota $ota parameters $parameters]
}

# The model in both simulators, same parameters, code and stimulus, each in its own folder
# under top: the Icarus run's samples and the two runs' relative difference, once they agree
# to rounding.
proc ::model::both {top root parameters} {
    variable beta
    variable alpha
    variable samples
    set text [run_header $parameters $beta $alpha [expr {$measure::settle + $samples + 2}]]
    set runs {}
    foreach simulator {icarus verilator} {
        dict set runs $simulator [read_output [simulate $simulator [file join $top $simulator] $root $text]]
    }
    return [list [dict get $runs icarus] [agreement $runs]]
}

# The relative difference of the Icarus and Verilator runs; fails beyond agree.
proc ::model::agreement {runs} {
    variable agree
    set differ [disagreement [dict get $runs icarus] [dict get $runs verilator]]
    if {$differ > $agree} { fail DIFFER "Icarus and Verilator differ by [format %.3g $differ] (relative), more than $agree" }
    return $differ
}

# The figure lines of the gains that the model takes, one an OTA (dB).
proc ::model::gain_lines {ota} {
    set lines {}
    foreach {stage suffix window} $::model::stages {
        lappend lines "gain_[string tolower $suffix]_db = [format %.2f [lindex [dict get $ota $stage] 0]]"
    }
    return $lines
}

proc ::model::main {{mode {}}} {
    switch -- $mode {
        {} { compare }
        gains { gains }
        default {
            puts stderr "model: no mode '$mode'; give gains or nothing"
            exit 1
        }
    }
}

# The short bench: the OTA fixtures in their positions and the model in both simulators on
# the parameters that they give, at the comparison's code; prints the gains that the model
# takes. The OTA deck is seconds long and takes no simulator slot.
proc ::model::gains {} {
    variable beta
    variable alpha
    variable samples
    global root
    lassign [runner::settings] header netlist top corner command
    set ota_dir [file join $top ota]
    runner::run_or_exit modelgain [list ota $ota_dir [loop::deck $header $netlist $root "model, corner $corner"]] \
        $netlist $command [dict create ota 0]
    if {[catch {
        set blocks [block_parameters [file join $ota_dir wave.txt] $header $netlist]
        set parameters [dict get $blocks parameters]
        lassign [both $top $root $parameters] model differ
    } message]} {
        puts stderr "modelgain: $message"
        exit 1
    }
    foreach line [gain_lines [dict get $blocks ota]] { puts $line }
    puts "note: Icarus and Verilator agree within [format %.3g $differ] (relative), beta code $beta, alpha code $alpha, [expr {$measure::settle + $samples + 2}] clocks"
    if {[catch {
        set h [measure::impulse $model [measure::step_time] $samples]
        measure::response [dict get $h bp] [dict get $h notch]
    } r]} {
        puts "note: the model's response does not count: $r"
    } else {
        set f0 [expr {([dict get $r f0] / [measure::ideal_w0 [expr {$beta / 64.0}]] - 1.0) * 100.0}]
        set wb [expr {([dict get $r wb] / [measure::ideal_wb [expr {$alpha / 16.0}]] - 1.0) * 100.0}]
        puts "note: the model's centre error [format %+.3f $f0] %, bandwidth error [format %+.3f $wb] %, bandpass gain [format %+.3f [measure::db [dict get $r gain]]] dB"
    }
    puts "note: model parameters [join [lmap {name value} $parameters {format %s=%.6g $name $value}] { }]"
    write_parameters [file join $top params.txt] $parameters $corner
}

# The whole comparison: the block runs and the whole-core impulse run in parallel, the model
# in both simulators, and the largest bandpass difference.
proc ::model::compare {} {
    variable beta
    variable alpha
    variable samples
    variable band
    variable points
    global root
    lassign [runner::settings] header netlist top corner command

    # block runs and the whole-core impulse run, in parallel
    set ota_dir [file join $top ota]
    set core_dir [file join $top [lattice::name $beta $alpha]]
    set decks [list \
        ota $ota_dir [loop::deck $header $netlist $root "model, corner $corner"] \
        core $core_dir [lattice::deck $beta $alpha $samples $header $netlist $root $corner]]
    set clocks [dict create ota 0 core [runner::clocks [measure::stop_time $samples] $measure::period]]
    runner::run_or_exit model $decks $netlist $command $clocks

    if {[catch {
        set blocks [block_parameters [file join $ota_dir wave.txt] $header $netlist]
        set ota [dict get $blocks ota]
        set parameters [dict get $blocks parameters]
        set core [measure::impulse [measure::sample [measure::read_wave [file join $core_dir wave.txt]]] \
            [measure::step_time] $samples]
        lassign [both $top $root $parameters] model differ
        set response [measure::impulse $model [measure::step_time] $samples]
        set error [bp_error [dict get $response bp] [dict get $core bp] {*}$band $points]
    } message]} {
        puts stderr "model: $message"
        exit 1
    }

    puts "bp_err_db = [format %.4f [dict get $error err_db]]"
    puts "note: worst bandpass difference [format %+.4f [dict get $error signed_db]] dB (model over transistors) at [format %.4f [expr {[dict get $error at] / acos(-1.0)}]] pi; beta code $beta, alpha code $alpha, $samples samples"
    puts "note: OTA gains that the model takes (their rows read the modelgain bench): [join [lmap {stage suffix window} $::model::stages {format "%s %.2f" $suffix [lindex [dict get $ota $stage] 0]}] {, }] dB"
    puts "note: Icarus and Verilator agree within [format %.3g $differ] (relative)"
    puts "note: gamma of code $beta from the extracted beta stage [format %.5f [gamma $parameters $beta]] (drawn [expr {1.0 - $beta / 64.0}])"
    set shown {}
    dict for {name value} $parameters { lappend shown "$name=[format %.6g $value]" }
    puts "note: model parameters [join $shown { }]"
    write_parameters [file join $top params.txt] $parameters $corner
}

# The parameters of this run, for model/code_table.tcl: NAME = value lines.
proc ::model::write_parameters {path parameters corner} {
    global root
    set source {}
    catch {set source [exec git -C $root rev-parse --short HEAD]}
    set lines [list "# bl_model parameters from benches/model.tcl at corner $corner[expr {$source ne {} ? ", source $source" : {}}]"]
    dict for {name value} $parameters { lappend lines "$name = [format %.10g $value]" }
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::model::main [lindex $::argv 0]
}
