# The post scripts of the notch and carrier decks, run as signoff runs them.
set cases [file join $root tests cases]

# Run a post script on a folder; returns {exit-code output}.
proc run_post {script dir} {
    global root
    set code [with_env [list SIGNOFF_DIR $dir] {exec [info nameofexecutable] [file join $root benches $script] 2>@1} out options]
    if {$code} {
        set why [dict get $options -errorcode]
        set code [expr {[lindex $why 0] eq "CHILDSTATUS" ? [lindex $why 2] : -1}]
    }
    return [list $code $out]
}

test notch_post_good {
    set dir [scratch notch_good]
    file copy [full_cases]/lat_0_12.txt $dir/wave.txt
    lassign [run_post notch_post.tcl $dir] code out
    check {$code == 0} "exit $code: $out"
    check {[regexp {^depth_db = (\S+)$} $out -> v] && $v > 60} "output: $out"
}

test notch_post_known_depth {
    set dir [scratch notch_g99]
    file copy [full_cases]/g99_0_12.txt $dir/wave.txt
    lassign [run_post notch_post.tcl $dir] code out
    check {$code == 0 && [regexp {^depth_db = (\S+)$} $out -> v]} "exit $code: $out"
    check_close $v [measure::db [expr {1.99 / 0.01}]] 0.1 "depth_db"
}

test notch_post_invalid {
    set dir [scratch notch_dead]
    file copy [full_cases]/dead_48_12.txt $dir/wave.txt
    lassign [run_post notch_post.tcl $dir] code out
    check {$code == 0} "exit $code: $out"
    set lines [split $out \n]
    check {[lindex $lines 0] eq "depth_db = nan"} "output: $out"
    check {[string match "note: the notch response does not count: notch gain at DC*" [lindex $lines 1]]} "reason: $out"
}

foreach {name file} {missing {} garbled bad_garbled.txt empty bad_empty.txt short lat_0_12.txt} {
    test notch_post_fails_$name [list apply {{name file} {
        global cases
        set dir [scratch notch_$name]
        if {$file ne {}} { file copy $cases/$file $dir/wave.txt }
        lassign [run_post notch_post.tcl $dir] code out
        check {$code != 0} "exit 0: $out"
        check {![regexp {depth_db} $out]} "a figure printed: $out"
    }} $name $file]
}

# Ideal selection: |H_bp(pi/2)| / |H_bp(pi/4)| at beta 0, alpha 0.75 is 1 / (0.25 sqrt 2 / 2.5).
test carrier_ideal_17db {
    set want [measure::db [expr {2.5 / (0.25 * sqrt(2.0))}]]
    check_close $want 17.0 0.05 "ideal selection"
    check_close [expr {[exact_bp 0.0 0.75 1.0 [expr {acos(-1) / 2}]] / [exact_bp 0.0 0.75 1.0 [expr {acos(-1) / 4}]]}] [expr {10 ** ($want / 20)}] 1e-12 "from the transfer"
    set dir [scratch carrier_ideal]
    file copy $cases/carrier_ideal.txt $dir/wave.txt
    file copy $cases/carrier_window.txt $dir/window.txt
    lassign [run_post carrier_post.tcl $dir] code out
    check {$code == 0 && [regexp {^sel_db = (\S+)$} $out -> v]} "exit $code: $out"
    check_close $v $want 0.005 "sel_db"
}

# Centred on fs/8, the bandpass favours the tone: the selection turns negative.
test carrier_wrong_tone_selected {
    set pi [expr {acos(-1)}]
    set want [measure::db [expr {[exact_bp 0.703125 0.75 1.0 [expr {$pi / 2}]] / [exact_bp 0.703125 0.75 1.0 [expr {$pi / 4}]]}]]
    set r [measure::carrier [measure::read_wave $cases/carrier_fs8.txt] 4e-6]
    check_close [dict get $r sel_db] $want 0.005 "sel_db centred at fs/8"
    check {[dict get $r sel_db] < -10} "selection [dict get $r sel_db] dB"
    check_close [dict get $r x_carrier] 0.02 1e-5 "carrier amplitude"
    check_close [dict get $r x_tone] 0.02 1e-5 "tone amplitude"
}

test carrier_missing_tone {
    set dir [scratch carrier_one]
    file copy $cases/carrier_one_tone.txt $dir/wave.txt
    file copy $cases/carrier_window.txt $dir/window.txt
    lassign [run_post carrier_post.tcl $dir] code out
    check {$code != 0} "exit 0: $out"
    check {[regexp {input tone in bin 8 of 64} $out]} "message: $out"
}

test carrier_window {
    set w [measure::read_wave $cases/carrier_ideal.txt]
    # Whole samples 2 to 68 in the file: from 4.9 us there are 64, from 5.9 us 63.
    measure::carrier $w 4.9e-6
    check_error {measure::carrier $w 5.9e-6} {MEASURE FILE} {only 63 samples after the window start}
    set dir [scratch carrier_nowindow]
    file copy $cases/carrier_ideal.txt $dir/wave.txt
    lassign [run_post carrier_post.tcl $dir] code out
    check {$code != 0 && [regexp {no window file} $out]} "without window.txt: $code $out"
    ::cases::write $dir/window.txt "tstart = 4u\n"
    lassign [run_post carrier_post.tcl $dir] code out
    check {$code != 0 && [regexp {not a time in seconds} $out]} "garbled window.txt: $code $out"
}
