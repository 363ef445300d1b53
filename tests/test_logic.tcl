# Tests of the logic and flow benches' readers and of the gate netlist generator.
source [file join $root benches logic.tcl]
source [file join $root benches flow.tcl]
source [file join $root flow gates.tcl]

# --- simulator output

test logic_figure_known {
    set text "note: x\nlogic.checks = 18324\nlogic.failures = 3\n"
    check {[::logic::figure $text logic.failures] == 3} "failures not read"
    check {[::logic::bench_failures $text Icarus] == 3} "bench failures not read"
}

test logic_figure_missing {
    check_error {::logic::figure "logic.checks = 10\n" logic.failures} LOGIC {0 lines}
}

test logic_figure_twice {
    check_error {::logic::figure "logic.failures = 0\nlogic.failures = 0\n" logic.failures} LOGIC {2 lines}
}

test logic_figure_garbled {
    check_error {::logic::figure "logic.failures = x\n" logic.failures} LOGIC {not a count}
    check_error {::logic::figure "logic.failures = -1\n" logic.failures} LOGIC {not a count}
    check_error {::logic::figure "logic.failures = 2.5\n" logic.failures} LOGIC {not a count}
    # a value inside another line is not the figure
    check_error {::logic::figure "FAIL logic.failures = 0 later\n" logic.failures} LOGIC {0 lines}
}

test logic_bench_cut_short {
    # a bench that stopped early reads no failures but too few checks
    check_error {::logic::bench_failures "logic.checks = 120\nlogic.failures = 0\n" Icarus} LOGIC {fewer than}
    check_error {::logic::bench_failures "" Icarus} LOGIC {0 lines}
}

# --- flow reports

test flow_drc_known {
    set text "violation type: Metal Spacing\n\tsrcs: net:VDD net:p1\n\tbbox = (118.6400, 68.1400) - (118.9400, 68.3600) on Layer Metal3\nviolation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\n"
    check {[::flow::drc_count $text] == 2} "two violations not counted"
    check {[::flow::drc_count ""] == 0} "an empty report is clean"
}

test flow_drc_garbled {
    check_error {::flow::drc_count "violation type: Short\nsomething else\n"} FLOW {not understood}
}

test flow_drc_missing {
    set dir [scratch flow_missing]
    check_error {::flow::read_text [file join $dir 5_route_drc.rpt]} FLOW {no 5_route_drc.rpt}
}

test flow_metric {
    set text "{\n  \"detailedroute__route__drc_errors__iter:1\": 5,\n  \"detailedroute__route__drc_errors\": 0,\n}"
    check {[::flow::metric $text detailedroute__route__drc_errors] == 0} "metric not read"
    check_error {::flow::metric "{}" detailedroute__route__drc_errors} FLOW {no detailedroute}
}

test flow_sta_known {
    set text "read_liberty x\nendpoints = 39\ntimed = 24\nsetup_slack = 6.84678999542477\nhold_slack = 0.369\nmax_slew_violations = 0\nmax_cap_violations = 0\n\[INFO ANT-0002\] Found 0 net violations.\nantenna_nets = 0\n"
    set f [::flow::sta_figures $text]
    check_close [dict get $f setup_slack] 6.84679 1e-5 "setup slack"
    check_close [dict get $f hold_slack] 0.369 1e-9 "hold slack"
    check {[dict get $f antenna_nets] == 0} "antenna count"
}

test flow_sta_crashed {
    # the run stopped after the setup slack: what follows is missing
    set text "endpoints = 39\ntimed = 24\nsetup_slack = 6.8\nSignal 11 received\n"
    check_error {::flow::sta_figures $text} FLOW {printed no hold_slack}
}

test flow_sta_unconstrained {
    # no path at all: the slack reads infinite
    set text "endpoints = 39\ntimed = 0\nsetup_slack = 1e+30\nhold_slack = 1e+30\nmax_slew_violations = 0\nmax_cap_violations = 0\nantenna_nets = 0\n"
    check_error {::flow::sta_figures $text} FLOW {setup_slack is}
    set text "endpoints = 39\ntimed = 24\nsetup_slack = INF\nhold_slack = 0.1\nmax_slew_violations = 0\nmax_cap_violations = 0\nantenna_nets = 0\n"
    check_error {::flow::sta_figures $text} FLOW {setup_slack is 'INF'}
}

test flow_sta_twice {
    set text "endpoints = 39\ntimed = 24\nsetup_slack = 1\nsetup_slack = 2\n"
    check_error {::flow::sta_figures $text} FLOW {printed twice}
}

# --- gate netlist generator

proc gates_case {dir verilog} {
    set v [file join $dir n.v]
    set chan [open $v w]
    puts $chan $verilog
    close $chan
    set c [file join $dir cells.spice]
    set chan [open $c w]
    puts $chan ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD\n+ VSS\n.ends\n.subckt sg13g2_fill_1 VDD VSS\n.ends"
    close $chan
    return [::gates::spice [::gates::read_netlist $v] [::gates::read_cells $c] test]
}

set gates_ports "module bl_coef (clr, ld, p1, p2, rst_n, a, ain, b, bin);\n output clr;\n input ld;\n input p1;\n input p2;\n input rst_n;\n output \[3:0\] a;\n input \[3:0\] ain;\n output \[6:0\] b;\n input \[6:0\] bin;\n wire n1;\n"

test gates_known {
    set dir [scratch gates_known]
    set text [gates_case $dir "$gates_ports sg13g2_inv_1 _1_ (.A(bin\[6\]),\n    .Y(n1));\n sg13g2_dfrbpq_1 \\b\[6\]\$_DFF_  (.RESET_B(rst_n),\n .D(n1),\n .Q(b\[6\]),\n .CLK(p1));\n sg13g2_fill_1 FILLER_0 ();\n sg13g2_inv_1 clkload0 (.A(p2));\nendmodule"]
    set lines [split [string trim $text] \n]
    check {[string match "* bl_coef gate netlist, generated by flow/gates.tcl*" [lindex $lines 0]]} "first line: [lindex $lines 0]"
    check {[lsearch -exact $lines ".subckt bl_coef rst_n ld bin6 bin5 bin4 bin3 bin2 bin1 bin0 ain3 ain2 ain1 ain0 p1 p2 b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 clr vddd vss"] >= 0} "port line"
    check {[lsearch -exact $lines "X_1_ n1 bin6 vddd vss sg13g2_inv_1"] >= 0} "inverter line"
    check {[lsearch -exact $lines "Xb_6___DFF_ b6 p1 n1 rst_n vddd vss sg13g2_dfrbpq_1"] >= 0} "flop line, pins in the cell's order"
    check {[lsearch -exact $lines "Xclkload0 nc_clkload0_Y p2 vddd vss sg13g2_inv_1"] >= 0} "open output"
    check {[lsearch -glob $lines "*fill*"] < 0} "fill cell kept"
    check {[lindex $lines end] eq ".ends bl_coef"} "last line"
    check {[string first PDK_ROOT/ $text] < 0 && [string first /opt $text] < 0} "a kit path in the netlist"
}

test gates_unknown_cell {
    set dir [scratch gates_cell]
    check_error {gates_case $dir "$gates_ports sg13g2_nokit_1 u1 (.A(p1));\nendmodule"} GATES {not in the cell SPICE}
}

test gates_unknown_pin {
    set dir [scratch gates_pin]
    check_error {gates_case $dir "$gates_ports sg13g2_inv_1 u1 (.Z(p1));\nendmodule"} GATES {pin Z}
}

test gates_wrong_ports {
    set dir [scratch gates_ports]
    set wrong [string map {"input ld;" "input load;"} $gates_ports]
    check_error {gates_case $dir "$wrong sg13g2_inv_1 u1 (.A(p1), .Y(n1));\nendmodule"} GATES {ports}
}

test gates_garbled {
    set dir [scratch gates_garbled]
    check_error {gates_case $dir "$gates_ports sg13g2_inv_1 u1 .A(p1;\nendmodule"} GATES {not understood}
    check_error {gates_case $dir "$gates_ports assign b\[0\] = n1;\nendmodule"} GATES {assign}
    check_error {::gates::read_netlist [file join $dir none.v]} GATES {no netlist}
}
