# The datasheet sweep's own parts: lengths, its list and its lines.
source [file join $root benches sweep.tcl]

test sweep_samples_by_alpha {
    check {[::sweep::samples 0] == 64} "alpha 0: [::sweep::samples 0]"
    check {[::sweep::samples 12] == 64} "alpha 12: [::sweep::samples 12]"
    check {[::sweep::samples 14] == 136} "alpha 14: [::sweep::samples 14]"
    check {[::sweep::samples 15] == 256} "alpha 15: [::sweep::samples 15]"
}

test sweep_reads_its_list {
    set dir [scratch sweep_list]
    ::cases::write $dir/good.txt "# codes\n-32 12 0.1\n\n63 12 0.05\n"
    check {[::sweep::read_list $dir/good.txt] eq {{-32 12 0.1} {63 12 0.05}}} "list: [::sweep::read_list $dir/good.txt]"
    foreach {name text} {short "-32 12\n" word "-32 twelve 0.1\n" zero "0 12 0\n" empty "# none\n"} {
        ::cases::write $dir/$name.txt $text
        check_error [list ::sweep::read_list $dir/$name.txt] {} {sweep: }
    }
    check_error [list ::sweep::read_list $dir/missing.txt] {} {no list}
}

test sweep_line_of_a_known_response {
    # beta 0 alpha 12: w0 pi/2 and wb acos(0.96); a response 1% high in both
    set w0 [expr {acos(0.0) * 1.01}]
    set wb [expr {acos(0.96) * 1.01}]
    set r [dict create swing 0.25 at S response [dict create f0 $w0 wb $wb gain -0.05]]
    set line [::sweep::line 0 12 0.1 $r]
    check {[regexp {centre \+1\.000%, bandwidth \+1\.000%, gain -0\.050 dB, largest excursion 0\.250 V at S} $line]} $line
    check {[regexp {no figures, run stopped} [::sweep::line 0 12 0.1 [dict create failed "run stopped"]]]} "failed run"
}
