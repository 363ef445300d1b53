# The LU.b and wide-metal spacing script, on layouts written by tests/cases/make_rule_layouts.py.
# Places and values below follow from the generator's coordinates (um).

# The layouts, written once a test run under build/.
proc rule_layouts {} {
    global root rule_layouts_made env
    set dir [file join $root build measure tests rules]
    if {![info exists rule_layouts_made]} {
        set rule_layouts_made 1
        file delete -force $dir
        file mkdir $dir
        if {![info exists env(PYTHON_EXE)]} { fail_test "PYTHON_EXE is not set" }
        exec $env(PYTHON_EXE) [file join $root tests cases make_rule_layouts.py] $dir
    }
    return $dir
}

# Run the script on a case; returns {exit-code output}.
proc run_rules {name args} {
    global root env
    set path [file join [rule_layouts] $name.gds]
    set code [catch {exec $env(PYTHON_EXE) [file join $root layout rules check_rules.py] $path {*}$args 2>@1} out options]
    if {$code} {
        set why [dict get $options -errorcode]
        set code [expr {[lindex $why 0] eq "CHILDSTATUS" ? [lindex $why 2] : -1}]
    }
    return [list $code $out]
}

# The figures and violations of a run that must succeed: {lu_b metal {{rule layer x y text} ...}}.
proc rule_report {name args} {
    lassign [run_rules $name {*}$args] code out
    check {$code == 0} "$name: exit $code: $out"
    set lines [split [string trim $out] \n]
    set found {}
    foreach line [lrange $lines 0 end-2] {
        if {![regexp {^(\S+) (\S+) at (\S+) (\S+) um: (.*)$} $line -> rule layer x y text]} {
            fail_test "$name: unreadable line '$line'"
        }
        lappend found [list $rule $layer $x $y $text]
    }
    check {[regexp {^lu_b_violations = (\d+)$} [lindex $lines end-1] -> lu_b]} "$name: no lu_b figure: $out"
    check {[regexp {^metal_space_violations = (\d+)$} [lindex $lines end] -> metal]} "$name: no metal figure: $out"
    check {$lu_b + $metal == [llength $found]} "$name: figures $lu_b and $metal for [llength $found] lines"
    return [list $lu_b $metal $found]
}

# Exactly one violation, of this rule on this layer at this place; returns its text.
proc one_violation {name rule layer x y} {
    lassign [rule_report $name] lu_b metal found
    set want [expr {$rule eq "LU.b" ? {1 0} : {0 1}}]
    check {[list $lu_b $metal] eq $want} "$name: figures $lu_b $metal, not $want"
    lassign [lindex $found 0] got_rule got_layer got_x got_y text
    check {$got_rule eq $rule && $got_layer eq $layer} "$name: $got_rule on $got_layer, not $rule on $layer"
    check_close $got_x $x 0.01 "$name x"
    check_close $got_y $y 0.01 "$name y"
    return $text
}

proc check_space {name text space run} {
    check {[regexp {^space (\S+) um over a run of (\S+) um} $text -> got_space got_run]} "$name: '$text'"
    check_close $got_space $space 0.0005 "$name space"
    check_close $got_run $run 0.0005 "$name run"
}

proc check_distance {name text distance} {
    check {[regexp {^(\S+) um from the nearest substrate tie} $text -> got]} "$name: '$text'"
    check_close $got $distance 0.0015 "$name distance"
}

proc check_clean {name args} {
    lassign [rule_report $name {*}$args] lu_b metal found
    check {$lu_b == 0 && $metal == 0} "$name: figures $lu_b $metal: $found"
}

# A run that must fail: non-zero exit, no figure, and the reason.
proc check_refused {name pattern args} {
    lassign [run_rules $name {*}$args] code out
    check {$code != 0} "$name: exit 0: $out"
    check {![regexp -line {^\w+ = } $out]} "$name: a figure from a failed run: $out"
    check {[regexp -- $pattern $out]} "$name: '$out' does not match '$pattern'"
}

test rules_clean { check_clean clean }

# LU.b
test rules_lu_far {
    check_distance lu_far [one_violation lu_far LU.b Activ 126.0 0.5] 25.0
}
test rules_lu_far_mirrored {
    check_distance lu_far_mirrored [one_violation lu_far_mirrored LU.b Activ 75.0 0.5] 25.0
}
test rules_lu_strip_midway {
    check_distance lu_strip [one_violation lu_strip LU.b Activ 125.5 0.5] 24.5
}
test rules_lu_one_step_over {
    check_distance lu_one_step_over [one_violation lu_one_step_over LU.b Activ 121.005 0.5] 20.005
}
test rules_lu_no_tie {
    set text [one_violation lu_no_tie LU.b Activ 4.0 0.5]
    check {$text eq "no substrate tie in the layout"} "text '$text'"
}
test rules_lu_near { check_clean lu_near }
test rules_lu_at_limit { check_clean lu_at_limit }
test rules_lu_in_nwell { check_clean lu_nwell }

# Wide-metal spacing
test rules_m1_close {
    check_space m1_close [one_violation m1_close M1.e Metal1 21.0 10.605] 0.21 2.0
}
test rules_m2_close {
    check_space m2_close [one_violation m2_close M2.e Metal2 21.0 20.615] 0.23 2.0
}
test rules_wide_close {
    check_space m3_wide_close [one_violation m3_wide_close M3.f Metal3 26.0 42.25] 0.5 12.0
}
test rules_wide_both_rules {
    check_space m1_wide_very_close [one_violation m1_wide_very_close M1.f Metal1 26.0 42.1] 0.2 12.0
}
test rules_tm2_close {
    check_space tm2_close [one_violation tm2_close TM2.bR TopMetal2 50.0 68.25] 4.5 60.0
}
test rules_m1_width_over {
    check_space m1_width_over [one_violation m1_width_over M1.e Metal1 21.0 10.41] 0.21 2.0
}
test rules_m1_run_over {
    check_space m1_run_over [one_violation m1_run_over M1.e Metal1 20.5025 10.605] 0.21 1.005
}
# The least space of a stepped neighbour and its run, whichever part comes first.
test rules_m1_step {
    check_space m1_step [one_violation m1_step M1.e Metal1 22.0 10.605] 0.2 1.5
}
test rules_m1_step_mirrored {
    check_space m1_step_mirrored [one_violation m1_step_mirrored M1.e Metal1 22.0 10.605] 0.2 1.5
}
test rules_m1_at_limit { check_clean m1_edge }
test rules_m1_narrow_short { check_clean m1_narrow }
test rules_m1_narrow_long { check_clean m1_narrow_long }
test rules_m1_width_edge { check_clean m1_width_edge }
test rules_m1_short_run { check_clean m1_short_run }
test rules_m1_run_edge { check_clean m1_run_edge }
test rules_m2_width_edge { check_clean m2_narrow }
test rules_wide_short_run { check_clean m3_wide_short_run }
test rules_m1_wide_short_run { check_clean m1_wide_short_run }
test rules_long_not_wide { check_clean m3_long_narrow }
test rules_m1_long_not_wide { check_clean m1_long_narrow }
test rules_tm2_run_edge { check_clean tm2_short_run }

# Inputs that can't be measured
test rules_missing { check_refused no_such_layout {can't read} }
test rules_garbled { check_refused garbled {can't read} }
test rules_cut { check_refused cut {can't read} }
test rules_no_activ { check_refused no_activ {no Activ} }
test rules_no_metal { check_refused no_metal {no shapes on Metal1} }
test rules_two_tops { check_refused two_tops {2 top cells} }
test rules_two_tops_named { check_clean two_tops --top top }
test rules_no_such_top { check_refused clean {no cell bl_beta} --top bl_beta }

# The command bench, as signoff runs it.
proc run_rule_bench {dir args} {
    global root
    set code [with_env [list SIGNOFF_DIR $dir SIGNOFF_NETLIST $dir/cells.spice] \
        {exec [info nameofexecutable] [file join $root benches rules.tcl] {*}$args 2>@1} out options]
    if {$code} {
        set why [dict get $options -errorcode]
        set code [expr {[lindex $why 0] eq "CHILDSTATUS" ? [lindex $why 2] : -1}]
    }
    return [list $code $out]
}

test rules_bench {
    set dir [scratch rules_bench]
    ::cases::write $dir/cells.spice ".subckt top a b\n.ends\n"
    lassign [run_rule_bench $dir [rule_layouts]/m1_close.gds top] code out
    check {$code == 0} "exit $code: $out"
    set lines [split [string trim $out] \n]
    check {[lrange $lines end-1 end] eq {{lu_b_violations = 0} {metal_space_violations = 1}}} "output: $out"
    check {[string match "M1.e Metal1 at 21.000 10.605 um: *" [lindex $lines 0]]} "output: $out"
}

test rules_bench_missing_layout {
    set dir [scratch rules_bench_missing]
    ::cases::write $dir/cells.spice ".subckt bl_beta a b\n.ends\n"
    lassign [run_rule_bench $dir $dir/bl_beta.gds] code out
    check {$code != 0 && ![regexp -line {^\w+ = } $out]} "exit $code: $out"
    check {[string match "*no layout*" $out]} "output: $out"
}

test rules_bench_other_cell {
    set dir [scratch rules_bench_other]
    ::cases::write $dir/cells.spice ".subckt bl_ota a b\n.ends\n"
    lassign [run_rule_bench $dir [rule_layouts]/clean.gds top] code out
    check {$code != 0 && ![regexp -line {^\w+ = } $out]} "exit $code: $out"
    check {[string match "*defines no subcircuit top*" $out]} "output: $out"
}

test rules_bench_garbled {
    set dir [scratch rules_bench_garbled]
    ::cases::write $dir/cells.spice ".subckt top a b\n.ends\n"
    lassign [run_rule_bench $dir [rule_layouts]/garbled.gds top] code out
    check {$code != 0 && ![regexp -line {^\w+ = } $out]} "exit $code: $out"
}
