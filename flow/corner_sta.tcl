# One Liberty corner of the routed bl_coef, 5% derate early and late: worst setup and hold
# slack with the extracted parasitics, antenna check, design-rule counts.
#   openroad -exit -no_splash -threads 1 flow/corner_sta.tcl
# with BL_RESULTS (the flow's results folder) and BL_LIB (one Liberty file) set.
set results $::env(BL_RESULTS)
read_liberty $::env(BL_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "endpoints = [llength [sta::endpoints]]"
# every code output and every register input timed: its own worst path has a finite slack
set timed 0
foreach pin [concat [get_ports {b[*] a[*] clr}] [get_pins -hierarchical */D]] {
    set path [find_timing_paths -to $pin -path_delay max]
    if {[llength $path] && abs([get_property [lindex $path 0] slack]) < 1e6} { incr timed }
}
puts "timed = $timed"
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_cap_violations = [sta::max_capacitance_violation_count]"
puts "antenna_nets = [check_antennas]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
