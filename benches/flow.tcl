# Flow bench of bl_coef: the kit's stock ORFS flow (platform ihp-sg13g2, flow/config.mk)
# in $SIGNOFF_DIR, then each Liberty corner alone on the routed design with a 5% derate
# (flow/corner_sta.tcl). Prints the figures flow.violations (routing DRC plus antenna
# nets), flow.slack_slow_ns and flow.slack_fast_ns (worst of setup and hold) as
# "violations = N", "slack_slow_ns = X" and "slack_fast_ns = X". The routed netlist runs
# the logic bench (benches/logic_tb.sv) in Icarus on the platform's cell models first.
#   tclsh benches/flow.tcl             from the project's root
# A flow that stops, a report that is missing or can't be read, or a routed netlist that
# fails the logic bench exits non-zero.

source [file join [file dirname [file normalize [info script]]] logic.tcl]

namespace eval ::flow {
    variable minutes 15
    variable corners {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
    # the 12 code outputs and the 12 registers whose D is not tied
    variable least_timed 24
    variable cores 2
}

proc ::flow::fail {message} {
    return -code error -errorcode FLOW "flow: $message"
}

proc ::flow::read_text {path} {
    if {![file readable $path]} { fail "no [file tail $path] ($path)" }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# Violations in the detailed router's DRC report: one "violation type:" entry each.
# An empty report is a clean route; any other line that isn't part of an entry fails.
proc ::flow::drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs|bbox|comment|layer|type):?} $line]} {
            fail "DRC report line not understood: $line"
        }
    }
    return $count
}

# The router's own count from the flow's metrics (5_2_route.json).
proc ::flow::metric {text key} {
    set pattern "\"[string map {: \\:} $key]\"\\s*:\\s*(-?\\d+)"
    if {![regexp -- $pattern $text -> value]} { fail "no $key in the route metrics" }
    return $value
}

# The corner run's figures: dict of name -> value for each "name = value" line that the
# script prints; each must be there once, as a number.
proc ::flow::sta_figures {text} {
    set names {endpoints timed setup_slack hold_slack max_slew_violations max_cap_violations
        antenna_nets}
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $figures $name]} { fail "$name printed twice" }
            if {![string is double -strict $value] || abs($value) >= 1e6} {
                fail "$name is '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} { fail "the corner run printed no $name" }
    }
    return $figures
}

proc ::flow::run {dir log args} {
    variable minutes
    set code [catch {exec -ignorestderr timeout [expr {$minutes * 60}] {*}$args >& [file join $dir $log]} message]
    if {$code} {
        set text [read_text [file join $dir $log]]
        set tail [join [lrange [split [string trim $text] \n] end-8 end] \n]
        fail "[lindex $args 0] failed, see $log:\n$tail"
    }
    return [read_text [file join $dir $log]]
}

proc ::flow::main {} {
    global env
    variable corners
    variable least_timed
    variable cores
    foreach name {SIGNOFF_DIR FLOW_HOME} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    foreach tool {make yosys openroad timeout iverilog vvp} {
        if {[auto_execok $tool] eq {}} { fail "$tool is not on PATH" }
    }
    set root [pwd]
    set dir [file normalize $env(SIGNOFF_DIR)]
    set work [file join $dir orfs]
    file delete -force $work
    file mkdir $work
    set config [file join $root flow config.mk]
    if {![file readable $config]} { fail "no $config" }

    set start [clock seconds]
    run $dir flow.log make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores
    set seconds [expr {[clock seconds] - $start}]
    puts "note: the flow took $seconds s"

    set base ihp-sg13g2/bl_coef/base
    set results [file join $work results $base]
    set reports [file join $work reports $base]
    set logs [file join $work logs $base]
    foreach f {6_final.odb 6_final.sdc 6_final.spef 6_final.v} {
        if {![file exists [file join $results $f]]} { fail "the flow made no $f" }
    }

    # the routed netlist in the logic bench, on the platform's cell models
    set models [file join $env(FLOW_HOME) platforms ihp-sg13g2 verilog sg13g2_stdcell.v]
    if {![file readable $models]} { fail "no $models" }
    run $dir gates_build.log iverilog -g2012 -o [file join $dir gates_tb.vvp] -s logic_tb \
        [file join $results 6_final.v] $models [file join $root benches logic_tb.sv]
    set text [run $dir gates_sim.log vvp -n [file join $dir gates_tb.vvp]]
    set failures [::logic::bench_failures $text "routed netlist"]
    if {$failures} { fail "the routed netlist fails the logic bench in $failures checks (gates_sim.log)" }

    # routing DRC: the router's report and its metric must agree
    set drc [drc_count [read_text [file join $reports 5_route_drc.rpt]]]
    set route [read_text [file join $logs 5_2_route.json]]
    set drc_metric [metric $route detailedroute__route__drc_errors]
    if {$drc != $drc_metric} { fail "DRC report has $drc violations, the route metrics $drc_metric" }

    # each corner alone
    set lib_dir [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
    set antenna {}
    foreach {corner lib} $corners {
        set env(BL_RESULTS) $results
        set env(BL_LIB) [file join $lib_dir $lib]
        if {![file readable $env(BL_LIB)]} { fail "no $env(BL_LIB)" }
        set text [run $dir sta_$corner.log openroad -exit -no_splash -threads 1 [file join $root flow corner_sta.tcl]]
        set f [sta_figures $text]
        if {[dict get $f timed] < $least_timed} {
            fail "$corner: only [dict get $f timed] of $least_timed outputs and register inputs are timed"
        }
        set slack($corner) [expr {min([dict get $f setup_slack], [dict get $f hold_slack])}]
        lappend antenna [expr {int([dict get $f antenna_nets])}]
        puts [format "note: %s corner: setup %.3f ns, hold %.3f ns; slew and capacitance violations %d %d" \
            $corner [dict get $f setup_slack] [dict get $f hold_slack] [dict get $f max_slew_violations] \
            [dict get $f max_cap_violations]]
    }
    if {[lindex $antenna 0] != [lindex $antenna 1]} { fail "antenna counts differ between the corner runs: $antenna" }

    # the gate netlist of this run against the committed one
    set sp [file join $dir bl_coef.sp]
    run $dir gates.log tclsh [file join $root flow gates.tcl] [file join $results 6_final.v] $sp
    set committed [file join $root cells bl_coef.sp]
    # The transistor benches simulate the committed netlist, so it must be this run's.
    if {[file exists $committed] && [read_text $committed] eq [read_text $sp]} {
        puts "netlist_differs = 0"
    } else {
        puts "note: cells/bl_coef.sp differs from this run's netlist ($sp); make netlist"
        puts "netlist_differs = 1"
    }

    puts "violations = [expr {$drc + [lindex $antenna 0]}]"
    puts [format "slack_slow_ns = %.4f" $slack(slow)]
    puts [format "slack_fast_ns = %.4f" $slack(fast)]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
