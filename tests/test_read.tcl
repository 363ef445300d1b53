# Reading waveform files: good, reordered, ngspice's own layout, and broken ones.
set cases [file join $root tests cases]

test read_good {
    set w [measure::read_wave $cases/lat_0_12.txt]
    foreach name {time p1 p2 vband vnotch vin vref} {
        check {[dict exists $w $name]} "no column $name"
    }
    set n [llength [dict get $w time]]
    check {$n > 500} "only $n rows"
    check {[llength [dict get $w vnotch]] == $n} "columns of unequal length"
    check_close [lindex [dict get $w vref] 0] 1.65 1e-12 "vref"
}

# ngspice's layout: leading spaces, padded columns, exponents.
test read_ngspice_layout {
    set dir [scratch layout]
    set rows {}
    lappend rows " time            p1              p2              vband           vnotch          vin             vref           "
    for {set i 0} {$i < 5} {incr i} {
        lappend rows [format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e " [expr {$i * 1e-7}] 3.3 0.0 1.66 [expr {1.6 + $i * 1e-3}] 1.65 1.65]
    }
    ::cases::write $dir/wave.txt "[join $rows \n]\n"
    set w [measure::read_wave $dir/wave.txt]
    check_close [lindex [dict get $w vnotch] 3] 1.603 1e-12 "vnotch row 4"
    check_close [lindex [dict get $w time] 4] 4e-7 1e-20 "time row 5"
}

# Columns are found by name: the same data in another order measures the same.
test read_by_name {
    set dir [scratch reorder]
    set chan [open $cases/lat_0_12.txt r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set order {6 4 0 5 2 3 1}
    set out {}
    foreach line $lines {
        set f [regexp -all -inline {\S+} $line]
        set g {}
        foreach i $order { lappend g [lindex $f $i] }
        lappend out [join $g "  "]
    }
    ::cases::write $dir/wave.txt "[join $out \n]\n"
    set a [measure::impulse_file $cases/lat_0_12.txt 9.75e-6 64]
    set b [measure::impulse_file $dir/wave.txt 9.75e-6 64]
    foreach key {f0 wb gain depth_db} {
        check_close [dict get $b $key] [dict get $a $key] 1e-9 "reordered $key"
    }
}

test read_garbled {
    check_error {measure::read_wave $cases/bad_garbled.txt} {MEASURE FILE} {line 41: '[^']*e-0\.0[^']*' is not a number}
}
test read_nan {
    check_error {measure::read_wave $cases/bad_nan.txt} {MEASURE FILE} {line 42: 'nan' is not a number}
}
test read_short_row {
    check_error {measure::read_wave $cases/bad_short_row.txt} {MEASURE FILE} {line 43 has 6 fields, not 7}
}
test read_time_backwards {
    check_error {measure::read_wave $cases/bad_time.txt} {MEASURE FILE} {line 44: time .* does not increase}
}
# Points that print the same time (closer than the printed digits) are one point: the last.
test read_repeated_time {
    set dir [scratch read_repeated_time]
    ::cases::write $dir/wave.txt [join {
        " time p1 p2 vband vnotch vin vref"
        " 1.0e-06 0 3.3 1.6 1.6 1.65 1.65"
        " 1.0200500000e-04 0 3.3 1.61 1.6 1.65 1.65"
        " 1.0200500000e-04 0 3.3 1.62 1.6 1.65 1.65"
        " 1.0200500001e-04 0 3.3 1.63 1.6 1.65 1.65"
    } \n]\n
    set w [measure::read_wave $dir/wave.txt]
    check {[llength [dict get $w time]] == 3} "times: [dict get $w time]"
    check_close [lindex [dict get $w vband] 1] 1.62 1e-12 "vband at the repeated time"
}

test read_missing_column {
    check_error {measure::read_wave $cases/bad_column.txt} {MEASURE FILE} {no column vnotch}
}
test read_empty {
    check_error {measure::read_wave $cases/bad_empty.txt} {MEASURE FILE} {is empty}
}
test read_missing_file {
    check_error {measure::read_wave $cases/no_such_wave.txt} {MEASURE FILE} {no waveform file}
}
# Cut part-way: a short last row, or (cut between rows) too few samples.
test read_cut {
    check_error {measure::impulse_file $cases/bad_cut.txt 9.75e-6 12} {MEASURE FILE} {fields, not 7|only \d+ samples}
}
test read_header_only {
    set dir [scratch header]
    ::cases::write $dir/wave.txt " time p1 p2 vband vnotch vin vref\n"
    check_error {measure::read_wave $dir/wave.txt} {MEASURE FILE} {fewer than two rows}
}
# A good file that ends before the samples asked for.
test read_too_few_samples {
    check_error {measure::impulse_file $cases/lat_0_12.txt 9.75e-6 224} {MEASURE FILE} {only 6[0-9] samples from the step at \S+ s; 224 needed}
    check_error {measure::impulse_file $cases/bad_base.txt 9.75e-6 64} {MEASURE FILE} {only 1[0-9] samples from the step}
}
