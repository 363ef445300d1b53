# OTA loop figures (lib/loop.tcl): a known loop whose gate side has a finite impedance,
# the worst picks, the deck and bad data.
source [file join $root lib loop.tcl]

test loop_known_finite_gate {
    set pi [expr {acos(-1.0)}]
    foreach {ft fz} {100e6 140e6 30e6 300e6} {
        set wt [expr {2.0 * $pi * $ft}]
        set pz [expr {2.0 * $pi * $fz}]
        set freqs [::cases::loop_freqs]
        lassign [::cases::known_loop $wt $pz $freqs] tv ti t
        lassign [::cases::known_margin $wt $pz] fc pm
        set got [loop::figures $freqs [lmap a $tv b $ti {loop::loop_gain $a $b}]]
        check_close [dict get $got pm_deg] $pm 0.3 "margin of wt $ft Hz, pz $fz Hz (deg)"
        check_close [expr {[dict get $got fc_hz] / $fc}] 1.0 0.01 "crossover over the exact one"
        check_close [dict get $got gain_db] [expr {20.0 * log10($ft / 1e3)}] 0.01 "gain at 1 kHz (dB)"
        # the combination is exact at every point, not only at the crossover
        foreach a $tv b $ti want $t {
            lassign [loop::loop_gain $a $b] re im
            check_close [expr {hypot($re - [lindex $want 0], $im - [lindex $want 1]) / hypot(1.0, [lindex $want 0])}] 0.0 1e-9 "T at a point"
        }
    }
    # the voltage injection alone reads this loop's margin far too high
    set wt [expr {2.0 * $pi * 100e6}]
    set pz [expr {2.0 * $pi * 140e6}]
    set freqs [::cases::loop_freqs]
    lassign [::cases::known_loop $wt $pz $freqs] tv ti t
    set alone [loop::figures $freqs $tv]
    check {[dict get $alone pm_deg] > [lindex [::cases::known_margin $wt $pz] 1] + 10.0} "voltage injection alone reads [dict get $alone pm_deg] deg"
}

# Below the band a fixture's DC loop turns the phase by half turns between two grid points;
# the margin is read from the phase a decade of gain above the crossover.
test loop_low_frequency_turns {
    set pi [expr {acos(-1.0)}]
    set wt [expr {2.0 * $pi * 100e6}]
    set pz [expr {2.0 * $pi * 140e6}]
    set freqs [::cases::loop_freqs]
    lassign [::cases::known_loop $wt $pz $freqs] tv ti t
    set turned {}
    foreach f $freqs value $t {
        lassign $value re im
        # minus below 10 kHz and minus j between 10 and 30 kHz: half and quarter turns
        if {$f < 1e4} {
            lappend turned [list [expr {-$re}] [expr {-$im}]]
        } elseif {$f < 3e4} {
            lappend turned [list $im [expr {-$re}]]
        } else {
            lappend turned $value
        }
    }
    set got [loop::figures $freqs $turned]
    check_close [dict get $got pm_deg] [lindex [::cases::known_margin $wt $pz] 1] 0.3 "margin (deg)"
}

# No current into the gate: T is the voltage ratio.
test loop_gain_open_gate {
    lassign [loop::loop_gain {3.0 -4.0} [loop::cdiv {1.0 0.0} {0.0 0.0}]] re im
    check_close $re 3.0 1e-12 "real part"
    check_close $im -4.0 1e-12 "imaginary part"
}

# The worst of each stage, with the unequal values in both orders.
test loop_stage_worst {
    foreach order {0 1} {
        set f [dict create]
        foreach stage $loop::stages {
            dict set f ${stage}m [dict create gain_db 75.0 pm_deg [expr {$order ? 58.0 : 66.0}] fc_hz 1e7]
            dict set f ${stage}l [dict create gain_db [expr {$order ? 71.0 : 73.0}] pm_deg 99.0 fc_hz 2e7]
            dict set f ${stage}h [dict create gain_db [expr {$order ? 73.0 : 71.0}] pm_deg 99.0 fc_hz 2e7]
            dict set f ${stage}r [dict create gain_db 75.0 pm_deg [expr {$order ? 66.0 : 58.0}] fc_hz 1e8]
        }
        dict set f dr pm_deg [expr {$order ? 67.5 : 57.5}]
        set s [loop::stages $f]
        check_close [lindex [dict get $s q] 0] 71.0 1e-12 "Q's gain, order $order"
        check_close [lindex [dict get $s q] 1] 58.0 1e-12 "Q's margin, order $order"
        check_close [lindex [dict get $s q] 2] 1e7 1e-3 "Q's crossover, order $order"
        check_close [lindex [dict get $s d] 1] [expr {$order ? 58.0 : 57.5}] 1e-12 "D's margin, order $order"
        set lines [loop::lines $f]
        check {[llength [lsearch -all $lines {pm_deg = *}]] == 8} "one margin line a stage"
        check {[lsearch $lines "pm_d_reset_deg = [format %.4f [expr {$order ? 67.5 : 57.5}]]"] >= 0} "D's reset margin: $lines"
    }
}

# wave.txt as the deck writes it, every fixture holding the known loop.
proc write_loop_wave {path freqs tv ti {skip {}} {bad {}}} {
    set loops [dict create]
    foreach fixture [loop::fixtures] { dict set loops $fixture [list $tv $ti] }
    ::cases::loop_wave $path $freqs [loop::fixtures] loop::vectors $loops $skip $bad
}

test loop_data_file {
    set dir [scratch loop_data]
    set pi [expr {acos(-1.0)}]
    set wt [expr {2.0 * $pi * 100e6}]
    set pz [expr {2.0 * $pi * 140e6}]
    set freqs [::cases::loop_freqs]
    lassign [::cases::known_loop $wt $pz $freqs] tv ti t
    lassign [::cases::known_margin $wt $pz] fc pm
    write_loop_wave $dir/wave.txt $freqs $tv $ti
    set all [loop::all [loop::data $dir/wave.txt]]
    check {[dict size $all] == 32} "[dict size $all] fixtures"
    check_close [dict get $all nr pm_deg] $pm 0.3 "N's reset margin from the file"
    check_close [dict get $all dr pm_deg] $pm 0.3 "D's reset margin from the file"

    # a missing file, a missing column, a garbled and a cut row, and a loop with no crossover
    check_error {loop::data $dir/none.txt} {LOOP FILE} {no loop data}
    write_loop_wave $dir/column.txt $freqs $tv $ti {i(v.xsri.vg)}
    check_error {loop::data $dir/column.txt} {LOOP FILE} {column \d+ is}
    write_loop_wave $dir/garbled.txt $freqs $tv $ti {} nan
    check_error {loop::data $dir/garbled.txt} {LOOP FILE} {'nan' is not a number}
    set chan [open $dir/wave.txt r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set chan [open $dir/cut.txt w]
    puts $chan [join [lreplace $lines 4 4 [join [lrange [regexp -all -inline {\S+} [lindex $lines 4]] 0 100] { }]] \n]
    close $chan
    check_error {loop::data $dir/cut.txt} {LOOP FILE} {line 5 has 101 fields}
    check_error {loop::figures {1 10 100} {{10.0 0.0} {5.0 -1.0} {2.0 -2.0}}} {LOOP INVALID} {does not fall through 1}
}

# The deck writes each fixture twice, with the voltage and with the current injected, and no
# line inside a fixture's definition.
test loop_deck {
    set text [loop::deck /h/header.spice /h/cells.spice $root tt]
    set lines [split $text \n]
    check {[llength [lsearch -all -regexp $lines {^\.include}]] == 2} "includes"
    check {[llength [lsearch -all -regexp $lines {^X[a-z][mlhr]v .* vac=1$}]] == 32} "voltage copies"
    check {[llength [lsearch -all -regexp $lines {^X[a-z][mlhr]i .* iac=1u$}]] == 32} "current copies"
    check {[lsearch -regexp $lines {^XCfv }] < 0} "a line inside a fixture was copied"
    check {[lsearch $lines {wrdata wave.txt *}] >= 0} "no wave.txt"
    check {[llength [regexp -all -inline {\S+} [lindex $lines [lsearch $lines {wrdata wave.txt *}]]]] == 130} "vectors written"
}
