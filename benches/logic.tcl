# Logic bench of bl_coef: the self-checking bench (benches/logic_tb.sv) in Icarus and in
# Verilator, and the reset test (benches/logic_reset_tb.sv) in Icarus. When the real-number
# model model/bl_model.sv is present, the bench around it (benches/logic_model_tb.sv) runs
# in Icarus too. Prints the figures logic.failures (the sum over the runs) and
# logic.reset_unknowns as "failures = N" and "reset_unknowns = N".
#   tclsh benches/logic.tcl            from the project's root; works in $SIGNOFF_DIR
# Any compile error, missing simulator, time-out or result it can't read exits non-zero.

namespace eval ::logic {
    variable rtl {rtl/bl_coef.sv}
    variable minutes 5
    # fewer checks than this means the bench stopped early
    variable least_checks 10000
}

proc ::logic::fail {message} {
    return -code error -errorcode LOGIC "logic: $message"
}

# The one value printed as "NAME = INTEGER" in a simulator's output. None, two, or a
# value that is not a whole number fails.
proc ::logic::figure {text name} {
    set pattern "^[string map {. \\.} $name] = (\\S+)\\s*$"
    set values {}
    foreach line [split $text \n] {
        if {[regexp -- $pattern $line -> value]} { lappend values $value }
    }
    if {[llength $values] != 1} { fail "[llength $values] lines '$name = N' in the output" }
    set value [lindex $values 0]
    if {![string is integer -strict $value] || $value < 0} { fail "$name is '$value', not a count" }
    return $value
}

# Runs a command in a folder, its output into a log; a non-zero exit or a time-out fails.
proc ::logic::run {dir log args} {
    variable minutes
    set cmd [list timeout [expr {$minutes * 60}] {*}$args]
    set code [catch {exec -ignorestderr {*}$cmd >& [file join $dir $log]} message options]
    set text [read_text [file join $dir $log]]
    if {$code} {
        set tail [join [lrange [split [string trim $text] \n] end-5 end] \n]
        fail "[lindex $args 0] failed ($log): $tail"
    }
    return $text
}

proc ::logic::read_text {path} {
    if {![file readable $path]} { return {} }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc ::logic::need {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq {}} { fail "$tool is not on PATH" }
    }
}

# The self-checking bench's failures in one simulator's output, which must show the
# bench's full length.
proc ::logic::bench_failures {text what} {
    variable least_checks
    set checks [figure $text logic.checks]
    if {$checks < $least_checks} { fail "$what ran $checks checks, fewer than $least_checks" }
    set failures [figure $text logic.failures]
    puts "note: $what: $failures failures in $checks checks"
    return $failures
}

proc ::logic::main {} {
    global env
    variable rtl
    if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set dir [file normalize $env(SIGNOFF_DIR)]
    file mkdir $dir
    set root [pwd]
    need {iverilog vvp verilator}
    set sources [lmap f $rtl {file join $root $f}]
    foreach f [concat $sources [list [file join $root benches logic_tb.sv] [file join $root benches logic_reset_tb.sv]]] {
        if {![file readable $f]} { fail "no $f" }
    }

    # the self-checking bench in Icarus
    run $dir icarus_build.log iverilog -g2012 -Wall -o [file join $dir logic_tb.vvp] -s logic_tb \
        {*}$sources [file join $root benches logic_tb.sv]
    set failures [bench_failures [run $dir icarus.log vvp -n [file join $dir logic_tb.vvp]] Icarus]

    # the same bench in Verilator
    run $dir verilator_build.log verilator --binary --timing --timescale 1ns/1ps -Wno-ZERODLY \
        --Mdir [file join $dir verilator] --top-module logic_tb {*}$sources [file join $root benches logic_tb.sv]
    incr failures [bench_failures [run $dir verilator.log [file join $dir verilator Vlogic_tb]] Verilator]

    # the bench around the real-number model, once the model exists
    set model [file join $root model bl_model.sv]
    if {[file exists $model]} {
        set tb [file join $root benches logic_model_tb.sv]
        if {![file readable $tb]} { fail "model/bl_model.sv is present but $tb is not" }
        run $dir model_build.log iverilog -g2012 -o [file join $dir logic_model_tb.vvp] -s logic_model_tb \
            {*}$sources $model $tb
        set text [run $dir model.log vvp -n [file join $dir logic_model_tb.vvp]]
        set model_failures [figure $text logic.failures]
        set codes [figure $text logic.model_codes]
        if {$codes < 4} { fail "the model bench ran $codes codes" }
        puts "note: model: $model_failures failures over $codes codes"
        incr failures $model_failures
    } else {
        puts "note: model/bl_model.sv is not there: the register is not checked against the model"
    }

    # the reset test in Icarus
    run $dir reset_build.log iverilog -g2012 -Wall -o [file join $dir logic_reset_tb.vvp] -s logic_reset_tb \
        {*}$sources [file join $root benches logic_reset_tb.sv]
    set text [run $dir reset.log vvp -n [file join $dir logic_reset_tb.vvp]]
    set readings [figure $text logic.reset_readings]
    if {$readings < 40} { fail "the reset test read the outputs $readings times" }
    set unknowns [figure $text logic.reset_unknowns]

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
