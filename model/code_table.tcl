# The datasheet's code table from bl_model: every beta code at alpha 12, every alpha code at
# beta 0 and the carrier code, with the largest input that keeps every stage within vref +- 0.8 V.
# Usage: tclsh model/code_table.tcl PARAMETERS [OUTPUT]  (from the project's root; PARAMETERS
# is a params.txt that the model bench wrote, OUTPUT defaults to doc/code_table.rst)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

namespace eval ::table {
    # A long response: at alpha 15 the poles lie at radius 0.968, and 0.968^512 is 6e-8.
    variable samples 512
    variable swing 0.8
    variable grid 1024
    variable outputs {d i g q s v bp notch}
}

# NAME = VALUE lines; # starts a comment. Returns {parameters comments}.
proc ::table::read_parameters {path} {
    if {![file exists $path]} { error "no parameter file $path" }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set parameters [dict create]
    set comments {}
    foreach line $lines {
        if {[string match "#*" $line]} { lappend comments [string trim [string range $line 1 end]]; continue }
        if {[string trim $line] eq {}} continue
        if {![regexp {^([A-Z_0-9]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: '$line' is not NAME = number"
        }
        dict set parameters $name $value
    }
    if {![dict size $parameters]} { error "$path holds no parameters" }
    return [list $parameters $comments]
}

# Peak of |H| over 0..pi: the grid's largest point, refined.
proc ::table::peak {h} {
    variable grid
    set pi [expr {acos(-1.0)}]
    set best 0
    set top -1.0
    for {set k 0} {$k <= $grid} {incr k} {
        set m [measure::magnitude $h [expr {$pi * $k / $grid}]]
        if {$m > $top} { set top $m; set best $k }
    }
    set a [expr {$pi * max($best - 1, 0) / $grid}]
    set b [expr {$pi * min($best + 1, $grid) / $grid}]
    lassign [measure::golden $h $a $b 1] w m
    return [expr {max($m, $top)}]
}

# The model's impulse response of every stage at one code: a dict stage -> samples.
proc ::table::responses {parameters beta alpha dir} {
    variable samples
    variable outputs
    global root
    set header [::model::run_header $parameters $beta $alpha [expr {$measure::settle + $samples + 2}]]
    set path [::model::simulate icarus $dir $root $header]
    set wave [measure::read_wave $path [concat time x $outputs]]
    set times [dict get $wave time]
    set k0 [expr {[lsearch -sorted -real -bisect $times [measure::step_time]] + 1}]
    set last [expr {$k0 + $samples - 1}]
    set amp [lindex [dict get $wave x] $k0]
    set responses [dict create]
    foreach name $outputs {
        dict set responses $name [lmap v [lrange [dict get $wave $name] $k0 $last] {expr {$v / $amp}}]
    }
    return $responses
}

# One code: {f0 wb largest_input_v worst_stage}, or {} with a reason.
proc ::table::code {parameters beta alpha dir} {
    variable swing
    variable outputs
    set responses [responses $parameters $beta $alpha $dir]
    set worst 0.0
    set where {}
    foreach name $outputs {
        set p [peak [dict get $responses $name]]
        if {$p > $worst} { set worst $p; set where $name }
    }
    if {[catch {measure::response [dict get $responses bp] [dict get $responses notch]} r]} {
        return [list {} {} [expr {$swing / $worst}] $where $r]
    }
    return [list [dict get $r f0] [dict get $r wb] [expr {$swing / $worst}] $where {}]
}

proc ::table::main {argv} {
    global root
    lassign $argv source output
    if {$source eq {}} { puts stderr "usage: tclsh model/code_table.tcl PARAMETERS \[OUTPUT\]"; exit 1 }
    if {$output eq {}} { set output [file join $root doc code_table.rst] }
    lassign [read_parameters $source] parameters comments
    set dir [file join $root build model code_table]
    set pi [expr {acos(-1.0)}]
    set names {d D i I g G q Q s S v V bp BP notch N}

    # rad/sample to kHz at fs = 1 MHz
    set khz [expr {500.0 / $pi}]
    set rows {}
    for {set beta -64} {$beta <= 63} {incr beta} {
        lassign [code $parameters $beta 12 $dir] f0 wb largest where reason
        set ideal [measure::ideal_w0 [expr {$beta / 64.0}]]
        if {$f0 eq {}} {
            lappend rows [list $beta [format %.2f [expr {$ideal * $khz}]] - - - [format %.1f [expr {$largest * 1e3}]] [dict get $names $where]]
            continue
        }
        lappend rows [list $beta [format %.2f [expr {$ideal * $khz}]] [format %.2f [expr {$f0 * $khz}]] \
            [format %+.3f [expr {($f0 - $ideal) / $ideal * 100.0}]] [format %.2f [expr {$wb * $khz}]] \
            [format %.1f [expr {$largest * 1e3}]] [dict get $names $where]]
    }
    set alphas {}
    for {set alpha 0} {$alpha <= 15} {incr alpha} {
        lassign [code $parameters 0 $alpha $dir] f0 wb largest where reason
        set ideal [measure::ideal_wb [expr {$alpha / 16.0}]]
        if {$f0 eq {}} { error "alpha code $alpha at beta 0 has no response: $reason" }
        lappend alphas [list $alpha [format %.2f [expr {$ideal * $khz}]] [format %.2f [expr {$wb * $khz}]] \
            [format %+.2f [expr {($wb - $ideal) / $ideal * 100.0}]] [format %.2f [expr {$f0 * $khz}]] \
            [format %.1f [expr {$largest * 1e3}]] [dict get $names $where]]
    }

    lassign [code $parameters -32 15 $dir] f0 wb largest where reason
    if {$f0 eq {}} { error "the carrier code -32 at alpha 15 has no response: $reason" }
    set carrier [list -32 15 [format %.2f [expr {$f0 * $khz}]] [format %.2f [expr {$wb * $khz}]] \
        [format %.1f [expr {$largest * 1e3}]] [dict get $names $where]]

    set out [list \
        ".. Generated by model/code_table.tcl from $source; do not edit." \
        {*}[lmap comment $comments {format "   %s" $comment}] \
        "" \
        "Code table (model)" \
        "==================" \
        "" \
        "These figures come from the real-number model bl_model at the typical corner, with" \
        "the parameters that the model bench took from its block runs and the extracted beta" \
        "stage ($source). Frequencies are in kHz at fs = 1 MHz, and the bandwidth is" \
        "the distance of the -3 dB points. The largest input is the amplitude of a sine at the" \
        "worst frequency that keeps the named stage, the one with the highest gain, within" \
        "vref +- 0.8 V. Offsets are not in the model: at the top codes the stages sit up to" \
        "0.2 V from vref with no input (doc/design.rst, Offset storage), and that comes off the" \
        "swing." \
        "" \
        "Beta codes at alpha code 12" \
        "---------------------------" \
        "" \
        "In the ideal lattice code -64 puts a pole at z = -1, where the core rings at fs/2. The" \
        "model's finite OTA gains keep that pole just inside the unit circle, so that row is the" \
        "model's alone." \
        "" \
        ".. csv-table::" \
        "   :header: \"beta code\", \"arccos(beta) (kHz)\", \"centre (kHz)\", \"centre error (%)\", \"bandwidth (kHz)\", \"largest input (mV)\", \"stage\"" \
        ""]
    foreach row $rows { lappend out "   [join $row {, }]" }
    lappend out "" "Alpha codes at beta code 0" "--------------------------" "" \
        ".. csv-table::" \
        "   :header: \"alpha code\", \"arccos(2a/(1+a^2)) (kHz)\", \"bandwidth (kHz)\", \"bandwidth error (%)\", \"centre (kHz)\", \"largest input (mV)\", \"stage\"" \
        ""
    foreach row $alphas { lappend out "   [join $row {, }]" }
    lappend out "" "Carrier code" "------------" "" \
        "The narrowest band at the centre fs/3, where the recorded transistor sweep runs the" \
        "carrier at its largest input." "" \
        ".. csv-table::" \
        "   :header: \"beta code\", \"alpha code\", \"centre (kHz)\", \"bandwidth (kHz)\", \"largest input (mV)\", \"stage\"" \
        "" "   [join $carrier {, }]"
    set chan [open $output w]
    puts $chan [join $out \n]
    close $chan
    puts "wrote $output: [llength $rows] beta codes, [llength $alphas] alpha codes and the carrier code"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::table::main $::argv
}
