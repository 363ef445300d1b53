# benlat measurement tests: tclsh tests/run.tcl [PATTERN]; ends with "N passed, N failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0

# A test passes when its body returns without an error.
proc test {name body} {
    global passed failed only
    if {$only ne {} && ![string match $only $name]} return
    if {[catch {uplevel #0 $body} message options]} {
        incr failed
        puts "FAIL $name: $message"
        if {[dict get $options -errorcode] ni {NONE TEST}} { puts [dict get $options -errorinfo] }
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc fail_test {message} {
    return -code error -errorcode TEST $message
}

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} { fail_test $message }
}

proc check_close {got want tolerance what} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        fail_test "$what is $got, not $want +- $tolerance"
    }
}

# The script must raise an error with this code whose message matches the pattern.
proc check_error {script code pattern} {
    if {![catch {uplevel 1 $script} message options]} { fail_test "no error from: $script" }
    set got [dict get $options -errorcode]
    if {$code ne {} && $got ne $code} { fail_test "error code $got ($message), not $code" }
    if {![regexp -- $pattern $message]} { fail_test "error '$message' does not match '$pattern'" }
    return $message
}

# A fresh scratch folder under build/measure.
proc read_file {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc scratch {name} {
    global root
    set dir [file join $root build measure tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Helpers shared by the test files.

# H(e^jw) of the lattice from its rational form: {bp_re bp_im n_re n_im}.
proc exact_h {beta alpha g w} {
    set c [expr {$beta * (1.0 + $alpha)}]
    # z^-1 = cos w - j sin w; z^-2 = cos 2w - j sin 2w.
    set nr [expr {$alpha - $c * cos($w) + cos(2 * $w)}]
    set ni [expr {$c * sin($w) - sin(2 * $w)}]
    set dr [expr {1.0 - $c * cos($w) + $alpha * cos(2 * $w)}]
    set di [expr {$c * sin($w) - $alpha * sin(2 * $w)}]
    set d2 [expr {$dr * $dr + $di * $di}]
    set ar [expr {($nr * $dr + $ni * $di) / $d2}]
    set ai [expr {($ni * $dr - $nr * $di) / $d2}]
    return [list [expr {(1 - $g * $ar) / 2}] [expr {-$g * $ai / 2}] [expr {(1 + $g * $ar) / 2}] [expr {$g * $ai / 2}]]
}
proc exact_bp {beta alpha g w} {
    lassign [exact_h $beta $alpha $g $w] r i
    return [expr {hypot($r, $i)}]
}
proc exact_n {beta alpha g w} {
    lassign [exact_h $beta $alpha $g $w] - - r i
    return [expr {hypot($r, $i)}]
}

# Full-length cases for the five runs (40 samples, the step, 128 after it), made
# once a test run in the run folder.
proc full_cases {} {
    global root full_made
    set dir [file join $root build measure tests full]
    if {![info exists full_made]} {
        set full_made 1
        file delete -force $dir
        file mkdir $dir
        foreach {code alpha} {-32 12 0 12 48 12 0 8 0 15} {
            set ts [::cases::impulse $dir/lat_[string map {- m} $code]_$alpha.txt [expr {$code / 64.0}] [expr {$alpha / 16.0}] 40 128]
            check_close $ts [measure::step_time] 1e-18 "case step time"
        }
        ::cases::impulse $dir/dead_48_12.txt 0.75 0.75 40 128 {dead 0.0}
        ::cases::impulse $dir/g99_0_12.txt 0.0 0.75 40 128 {g 0.99}
    }
    return $dir
}

# Catch a script run with environment variables set (an empty value unsets one),
# then put the environment back. Unsetting the whole env array would unlink it.
proc with_env {pairs script outvar optvar} {
    upvar 1 $outvar out $optvar options
    set saved {}
    foreach {name value} $pairs {
        lappend saved $name [expr {[info exists ::env($name)] ? [list 1 $::env($name)] : {0 {}}}]
        if {$value eq {}} { unset -nocomplain ::env($name) } else { set ::env($name) $value }
    }
    set code [catch {uplevel 1 $script} out options]
    foreach {name was} $saved {
        if {[lindex $was 0]} { set ::env($name) [lindex $was 1] } else { unset -nocomplain ::env($name) }
    }
    return $code
}

set only [lindex $argv 0]
source [file join $root lib measure.tcl]
source [file join $root lib runner.tcl]
source [file join $root benches lattice.tcl]
source [file join $here cases make_cases.tcl]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {![llength $files]} { puts "no test files in $here" }
foreach file $files { source $file }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
