# The model bench: its comparison, its readers of the block runs and the netlist, and the
# model itself on known biquads.
source [file join $root benches model.tcl]

proc model_impulse {length args} {
    set h [lrepeat $length 0.0]
    foreach {index value} $args { lset h $index $value }
    return $h
}

# A response twice the other: 6.02 dB at every frequency, either way round.
test model_bp_error_factor_two {
    lassign [::cases::lattice -0.5 0.75 [concat 1.0 [lrepeat 79 0.0]]] bp
    set doubled [lmap v $bp {expr {2.0 * $v}}]
    set want [expr {20.0 * log10(2.0)}]
    set e [::model::bp_error $doubled $bp 0.05 0.95 400]
    check_close [dict get $e err_db] $want 1e-9 "model twice the transistors"
    check_close [dict get $e signed_db] $want 1e-9 "signed difference"
    set e [::model::bp_error $bp $doubled 0.05 0.95 400]
    check_close [dict get $e err_db] $want 1e-9 "transistors twice the model"
    check_close [dict get $e signed_db] [expr {-$want}] 1e-9 "signed difference, swapped"
}

# 1 + c z^-2 against a flat response: 20 log10(1 + c) at the band's edges, 20 log10(1 - c) at
# pi/2, which is the larger difference. With -c the two swap places. The worst is found in
# either order of the responses and wherever it lies in the band.
test model_bp_error_picks_worst {
    set c 0.2
    set flat [model_impulse 8 0 1.0]
    set pi [expr {acos(-1.0)}]
    set lower [expr {20.0 * log10(1.0 - $c)}]
    set e [::model::bp_error [model_impulse 8 0 1.0 2 $c] $flat 0.05 0.95 1000]
    check_close [dict get $e err_db] [expr {-$lower}] 1e-9 "dip at pi/2"
    check_close [dict get $e at] [expr {$pi / 2}] 1e-9 "place of the dip"
    check_close [dict get $e signed_db] $lower 1e-9 "dip, signed"
    set e [::model::bp_error $flat [model_impulse 8 0 1.0 2 $c] 0.05 0.95 1000]
    check_close [dict get $e err_db] [expr {-$lower}] 1e-9 "dip, responses swapped"
    check_close [dict get $e signed_db] [expr {-$lower}] 1e-9 "dip swapped, signed"
    # -c: the dip moves to the band's edges, 0.05 pi and 0.95 pi
    set edge [expr {20.0 * log10(hypot(1.0 - $c * cos(0.1 * $pi), $c * sin(0.1 * $pi)))}]
    set e [::model::bp_error [model_impulse 8 0 1.0 2 [expr {-$c}]] $flat 0.05 0.95 1000]
    check_close [dict get $e err_db] [expr {-$edge}] 1e-9 "dip at the edges"
    check {abs([dict get $e at] - 0.05 * $pi) < 1e-9 || abs([dict get $e at] - 0.95 * $pi) < 1e-9} "place [dict get $e at]"
}

test model_bp_error_zero_magnitude {
    check_error {::model::bp_error [model_impulse 4] [model_impulse 4 0 1.0] 0.05 0.95 10} {MODEL INVALID} {zero}
}

# The two simulators' sample lists: equal lists agree, a part in a million does not, a
# missing sample fails.
test model_disagreement {
    set a [dict create t {1e-6 2e-6} x {0.1 0.0} bp {0.0125 -0.01} notch {0.0875 0.01}]
    check {[::model::disagreement $a $a] == 0.0} "equal runs"
    set b $a
    dict set b bp {0.0125 -0.01000001}
    check_close [::model::disagreement $a $b] 1e-6 1e-9 "one sample off"
    check_close [::model::disagreement $b $a] 1e-6 1e-9 "one sample off, swapped"
    dict set b bp {0.0125}
    check_error {::model::disagreement $a $b} {MODEL DIFFER} {samples}
}

# Model output files: a good one reads, a missing, garbled or short one fails.
test model_read_output {
    set dir [scratch model_output]
    set good "time x bp notch\n1.3e-08 0 0 0\n1.013e-06 0.1 0.0125 0.0875\n"
    set chan [open $dir/good.txt w]; puts -nonewline $chan $good; close $chan
    set s [::model::read_output $dir/good.txt]
    check {[dict get $s x] eq {0 0.1}} "x: [dict get $s x]"
    check {[dict get $s t] eq {1.3e-08 1.013e-06}} "t: [dict get $s t]"
    check_error {::model::read_output $dir/none.txt} {MEASURE FILE} {no waveform}
    foreach {name text pattern} {
        garbled "time x bp notch\n1.3e-08 0 0 0\n1.013e-06 0.1 nan 0.0875\n" {not a number}
        cut "time x bp notch\n1.3e-08 0 0 0\n1.013e-06 0.1 0.0125\n" {fields}
        column "time x bp\n1.3e-08 0 0\n1.013e-06 0.1 0.0125\n" {no column notch}
        empty "" {empty}
    } {
        set chan [open $dir/$name.txt w]; puts -nonewline $chan $text; close $chan
        check_error {::model::read_output $dir/$name.txt} {MEASURE FILE} $pattern
    }
}

# The OTA deck's data: every stage's gain and crossover, read as the ota bench reads them.
test model_ota_figures {
    set dir [scratch model_ota]
    set freqs [::cases::loop_freqs]
    set pi [expr {acos(-1.0)}]
    set wt [expr {2.0 * $pi * 4361.29e3}]
    set pz [expr {2.0 * $pi * 1e10}]
    lassign [::cases::known_loop $wt $pz $freqs] tv ti
    set loops [dict create]
    foreach fixture [loop::fixtures] { dict set loops $fixture [list $tv $ti] }
    ::cases::loop_wave $dir/wave.txt $freqs [loop::fixtures] loop::vectors $loops
    set f [::model::ota_figures $dir/wave.txt]
    lassign [dict get $f q] gain fc
    check_close $gain 72.7923 0.001 "Q's gain (dB)"
    check_close [expr {$fc / [lindex [::cases::known_margin $wt $pz] 0]}] 1.0 0.01 "Q's crossover over the exact one"
    check_error {::model::ota_figures $dir/none.txt} {LOOP FILE} {no loop data}
    # a gain of 72.79 dB is 4361 V/V; the crossover sets the residue exp(-2 pi fc t)
    set caps [dict create one 5e-15 e0 5e-15 e1 10e-15 e2 20e-15 e3 40e-15 e4 80e-15 e5 160e-15 e6 320e-15 fb 640e-15 other 0.0]
    set p [::model::parameters $f $caps]
    check_close [dict get $p GAIN_Q] 4361.29 0.1 "Q's gain"
    check_close [dict get $p RES_Q] [expr {exp(-2.0 * acos(-1.0) * $fc * 191e-9)}] 1e-15 "Q's residue"
    check_close [dict get $p CG_6] 320.0 1e-9 "group 6 (fF)"
    check_close [dict get $p FB_G] [expr {640.0 / (640.0 + 640.0 + 20.0)}] 1e-12 "G's feedback factor"
    # gamma = 1 - code/64 with exact units
    foreach {code want} {-64 2.0 -32 1.5 -1 1.015625 0 1.0 48 0.25 63 0.015625} {
        check_close [::model::gamma $p $code] $want 1e-12 "gamma of code $code"
    }
}

# The gamma array of an extracted beta stage: units and wiring from x to each group, the
# feedback cap and the rest; devices on x are not counted. The inner nets are found by their
# connections, with the extractor's names or with generated ones.
proc model_beta_netlist {path names} {
    set lines [list "* extracted" ".subckt bl_beta v q g b0 b1 b2 b3 b4 b5 b6 vref vss"]
    set k 0
    foreach {node count} {one 1 e0 1 e1 2 e2 4 e3 8 e4 16 e5 32 e6 64 g 128} {
        set net [expr {[dict exists $names $node] ? [dict get $names $node] : $node}]
        for {set i 0} {$i < $count} {incr i} { lappend lines "X[incr k] [dict get $names x] $net cap_cmim l=1.8u w=1.8u" }
    }
    set x [dict get $names x]
    set one [expr {[dict exists $names one] ? [dict get $names one] : "one"}]
    set e0 [expr {[dict exists $names e0] ? [dict get $names e0] : "e0"}]
    set e6 [expr {[dict exists $names e6] ? [dict get $names e6] : "e6"}]
    lappend lines "X[incr k] vss vss cap_cmim l=1.8u w=1.8u" "Cw1 $e6 $x 1.9e-14" "Cw2 g $x 3.9e-14" \
        "Cw3 vss $x 5e-14" "Cw4 $one $x 3e-16" "X[incr k] tail $x fold vss sg13_hv_nmos w=6u l=0.7u" \
        "X[incr k] $one b0 $e0 vdd sg13_hv_pmos w=1u l=0.45u" \
        "X[incr k] vref b0 $e0 vss sg13_hv_nmos w=1u l=0.45u" ".ends bl_beta"
    set chan [open $path w]; puts $chan [join $lines \n]; close $chan
    return $lines
}

test model_gamma_caps {
    set dir [scratch model_netlist]
    set unit [expr {1.5e-15 * 3.24 + 40e-18 * 7.2}]
    foreach names {{x x} {x net_7 one net_24 e0 net_32 e6 net_75}} {
        set lines [model_beta_netlist $dir/cells.spice $names]
        set caps [::model::gamma_caps $dir/cells.spice 1.5e-15]
        check_close [expr {[dict get $caps one] * 1e15}] [expr {$unit * 1e15 + 0.3}] 1e-9 "unit always on (fF)"
        check_close [expr {[dict get $caps e0] * 1e15}] [expr {$unit * 1e15}] 1e-9 "group 0 (fF)"
        check_close [expr {[dict get $caps e3] * 1e15}] [expr {8 * $unit * 1e15}] 1e-9 "group 3 (fF)"
        check_close [expr {[dict get $caps e6] * 1e15}] [expr {64 * $unit * 1e15 + 19.0}] 1e-9 "group 6 with wiring (fF)"
        check_close [expr {[dict get $caps fb] * 1e15}] [expr {128 * $unit * 1e15 + 39.0}] 1e-9 "feedback (fF)"
        check_close [expr {[dict get $caps other] * 1e15}] 50.0 1e-9 "rest of x (fF)"
    }
    # the always-on unit and group 0 told apart by b0's switch to vref: move it to the other
    set text [join [lmap line $lines {string map {"vref b0 net_32" "vref b0 net_24"} $line}] \n]
    set chan [open $dir/swapped.spice w]; puts $chan $text; close $chan
    set caps [::model::gamma_caps $dir/swapped.spice 1.5e-15]
    check_close [expr {[dict get $caps e0] * 1e15}] [expr {$unit * 1e15 + 0.3}] 1e-9 "group 0, switch moved (fF)"
    check_close [expr {[dict get $caps one] * 1e15}] [expr {$unit * 1e15}] 1e-9 "unit always on, switch moved (fF)"
    # a stage with no feedback cap, one with no switch on b0, and a netlist without the stage
    set chan [open $dir/nofb.spice w]; puts $chan [join [lsearch -all -inline -not -regexp $lines { (net_7 g|g net_7) }] \n]; close $chan
    check_error {::model::gamma_caps $dir/nofb.spice 1.5e-15} {MODEL NETLIST} {no cap_cmim on g|no capacitance from x to fb}
    set chan [open $dir/noswitch.spice w]; puts $chan [join [lsearch -all -inline -not $lines {X* b0 *}] \n]; close $chan
    check_error {::model::gamma_caps $dir/noswitch.spice 1.5e-15} {MODEL NETLIST} {0 single units tied to vref}
    set chan [open $dir/none.spice w]; puts $chan "* nothing"; close $chan
    check_error {::model::gamma_caps $dir/none.spice 1.5e-15} {MODEL NETLIST} {0 definitions}
}

# The model with ideal OTAs and exact ratios is the lattice: its impulse response equals the
# difference equation's, at two codes (group 6 on and off).
test model_known_biquad {
    set ideal [dict create]
    foreach suffix {D I G Q S V BP N} {
        dict set ideal GAIN_$suffix 1e300
        dict set ideal RES_$suffix 0.0
    }
    foreach {name units} {CG_ONE 1 CG_0 1 CG_1 2 CG_2 4 CG_3 8 CG_4 16 CG_5 32 CG_6 64 CG_FB 128} {
        dict set ideal $name [expr {5.0 * $units}]
    }
    foreach {beta alpha} {-32 12 48 8} {
        set dir [scratch model_known_[string map {- m} $beta]]
        set header [::model::run_header $ideal $beta $alpha 100]
        set s [::model::read_output [::model::simulate icarus $dir $root $header]]
        set r [measure::impulse $s [measure::step_time] 48]
        check_close [dict get $r amp] 0.1 1e-12 "step"
        lassign [::cases::lattice [expr {$beta / 64.0}] [expr {$alpha / 16.0}] [concat 1.0 [lrepeat 47 0.0]]] bp notch
        set k 0
        foreach got [dict get $r bp] want $bp gotn [dict get $r notch] wantn $notch {
            check_close $got $want 1e-12 "code $beta $alpha bandpass sample $k"
            check_close $gotn $wantn 1e-12 "code $beta $alpha notch sample $k"
            incr k
        }
    }
}

# The two simulators' runs: equal runs agree, a part in a million is beyond rounding.
test model_agreement {
    set a [dict create t {1e-6 2e-6} x {0.1 0.0} bp {0.0125 -0.01} notch {0.0875 0.01}]
    check {[::model::agreement [dict create icarus $a verilator $a]] == 0.0} "equal runs"
    set b $a
    dict set b notch {0.0875 0.01000000001}
    check_close [::model::agreement [dict create icarus $a verilator $b]] 1e-9 1e-12 "rounding"
    dict set b notch {0.0875 0.01000001}
    check_error {::model::agreement [dict create icarus $a verilator $b]} {MODEL DIFFER} {Icarus and Verilator differ by 1e-06}
}

# The gains' figure lines: one an OTA, in the stages' order, in dB to 0.01.
test model_gain_lines {
    set ota [dict create]
    set k 0
    foreach stage {d i g q s v b n} { dict set ota $stage [list [expr {70.0 + [incr k] * 0.111}] 1e7] }
    set lines [::model::gain_lines $ota]
    check {$lines eq {{gain_d_db = 70.11} {gain_i_db = 70.22} {gain_g_db = 70.33} {gain_q_db = 70.44} {gain_s_db = 70.56} {gain_v_db = 70.67} {gain_bp_db = 70.78} {gain_n_db = 70.89}}} "lines: $lines"
}

# The short bench of the model's gains, as signoff runs it, with the fake simulator's OTA loop
# data, an extracted beta stage and a kit corner file of its own: the gains that the data
# give, the model run in Icarus and Verilator. Garbled or cut data, or a netlist without the
# beta stage, fail the bench with no figure.
proc modelgain_run {dir data {netlist {}}} {
    global root
    ::cases::write $dir/cornerCAP.lib "* caps\n.LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
    ::cases::write $dir/header.spice "* tt\n.lib $dir/cornerCAP.lib cap_typ\n.param vdd=3.3\n"
    if {$netlist eq {}} { model_beta_netlist $dir/cells.spice {x x} } else { ::cases::write $dir/cells.spice $netlist }
    ::cases::write $dir/loops.txt $data
    set pairs [list SIGNOFF_HEADER $dir/header.spice SIGNOFF_NETLIST $dir/cells.spice SIGNOFF_DIR $dir \
        SIGNOFF_CORNER tt BENLAT_NGSPICE [list [info nameofexecutable] [file join $root tests cases fake_ngspice.tcl]] \
        BENLAT_FAKE_OTA $dir/loops.txt BENLAT_SLOT_DIR $dir/slots BENLAT_SLOTS 1]
    set code [with_env $pairs {exec [info nameofexecutable] [file join $root benches model.tcl] gains 2>@1} out options]
    return [list $code $out]
}

test modelgain_bench {
    set freqs [::cases::loop_freqs]
    set pi [expr {acos(-1.0)}]
    set pz [expr {2.0 * $pi * 1e10}]
    set loops [dict create]
    set k 0
    foreach stage $loop::stages {
        set wt [expr {2.0 * $pi * 1e3 * pow(10.0, (70.0 + [incr k] * 0.5) / 20.0)}]
        foreach level $loop::levels {
            dict set loops $stage$level [lrange [::cases::known_loop $wt $pz $freqs] 0 1]
        }
    }
    set dir [scratch modelgain]
    ::cases::loop_wave $dir/loops.txt $freqs [loop::fixtures] loop::vectors $loops
    lassign [modelgain_run $dir [read_file $dir/loops.txt]] code out
    check {$code == 0} "exit $code: $out"
    set figures [lsearch -all -inline -regexp [split $out \n] { = }]
    check {$figures eq {{gain_d_db = 70.50} {gain_i_db = 71.00} {gain_g_db = 71.50} {gain_q_db = 72.00} {gain_s_db = 72.50} {gain_v_db = 73.00} {gain_bp_db = 73.50} {gain_n_db = 74.00}}} "figures: $figures"
    check {[regexp {note: Icarus and Verilator agree within 0 } $out]} "agreement: $out"
    foreach simulator {icarus verilator} {
        check {[llength [split [string trim [read_file $dir/$simulator/model.txt]] \n]] == 122} "$simulator wrote no run of 121 samples"
    }
    check {[regexp -line {^GAIN_Q = 3981.0} [read_file $dir/params.txt]]} "params.txt: [read_file $dir/params.txt]"
    set dir [scratch modelgain_data]
    ::cases::loop_wave $dir/garbled.txt $freqs [loop::fixtures] loop::vectors $loops {} 7x.0
    ::cases::loop_wave $dir/cut.txt $freqs [lrange [loop::fixtures] 0 end-1] loop::vectors $loops
    foreach {name text netlist pattern} [list \
        garbled [read_file $dir/garbled.txt] {} {'7x.0' is not a number} \
        cut [read_file $dir/cut.txt] {} {column \d+ is} \
        nobeta [read_file $dir/garbled.txt] "* cells\n" {no .subckt bl_beta}] {
        set dir [scratch modelgain_$name]
        lassign [modelgain_run $dir $text $netlist] code out
        check {$code == 1} "$name: exit $code: $out"
        check {[regexp -- $pattern $out]} "$name: $out"
        check {![regexp -line {^\S+ = } $out]} "$name: figures printed: $out"
    }
}

# The code table's readers: its parameter file and the peak of a response.
source [file join $root model code_table.tcl]

test code_table_parameters {
    set dir [scratch code_table]
    set chan [open $dir/good.txt w]
    puts $chan "# bl_model parameters from benches/model.tcl at corner tt\nGAIN_D = 4361.29\nCG_FB = 697.919"
    close $chan
    lassign [::table::read_parameters $dir/good.txt] p comments
    check {[dict get $p CG_FB] == 697.919} "CG_FB: [dict get $p CG_FB]"
    check {[lindex $comments 0] eq "bl_model parameters from benches/model.tcl at corner tt"} "comment: $comments"
    check_error {::table::read_parameters $dir/none.txt} {} {no parameter file}
    foreach {name text} {garbled "GAIN_D = 43x1" colon "GAIN_D: 4361" empty "# nothing"} {
        set chan [open $dir/$name.txt w]; puts $chan $text; close $chan
        check_error {::table::read_parameters $dir/$name.txt} {} {not NAME = number|no parameters}
    }
}

# 1 + 0.5 z^-1 peaks at 1.5 (w = 0), 1 - 0.5 z^-1 also at 1.5 (w = pi), and a resonance off
# the grid is found by the refinement.
test code_table_peak {
    check_close [::table::peak {1.0 0.5}] 1.5 1e-9 "peak at dc"
    check_close [::table::peak {1.0 -0.5}] 1.5 1e-9 "peak at pi"
    lassign [::cases::lattice -0.37 0.9375 [concat 1.0 [lrepeat 1023 0.0]]] bp
    check_close [::table::peak $bp] 1.0 1e-6 "bandpass peak"
}
