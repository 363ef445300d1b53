# Noise estimate arithmetic: kT/C, density integration, noise gains, and broken .noise output.
source [file join $root doc noise noise.tcl]

# kT at 300.15 K over 1 pF is 4.144e-9 V^2 (64.4 uV rms).
test noise_ktc_known {
    check_close [noise::ktc 1e-12] 4.1440e-9 2e-12 "kT/1pF"
    check_close [noise::cmim 20] 603.2e-15 1e-18 "a 20 um cap_cmim"
}

# An RC sampler: 4kTR through the RC low pass leaves kT/C on C whatever R is.
test noise_rc_sampler {
    foreach r {100.0 1500.0 1e5} c {1e-12 600e-15 150e-15} {
        set freqs {}
        set dens {}
        for {set k 0} {$k <= 280} {incr k} {
            set f [expr {pow(10.0, $k / 20.0)}]
            lappend freqs $f
            lappend dens [expr {sqrt(4.0 * $noise::boltzmann * $noise::kelvin * $r / (1.0 + pow(2 * acos(-1) * $f * $r * $c, 2)))}]
        }
        set want [noise::ktc $c]
        check_close [expr {[noise::integrate $freqs $dens] / $want}] 1.0 0.002 "RC sampler (R $r, C $c) over kT/C"
    }
}

test noise_integrate_power_laws {
    check_close [noise::integrate {1e6 2e6} {10e-9 10e-9}] 1e-10 1e-16 "white over 1 MHz"
    set freqs {10.0 100.0 1000.0}
    set dens [lmap f $freqs { expr {sqrt(1e-14 / $f)} }]
    check_close [noise::integrate $freqs $dens] [expr {1e-14 * log(100.0)}] 1e-20 "1/f over two decades"
    check_error {noise::integrate {1e3 1e3} {1e-9 1e-9}} {NOISE DATA} {does not follow}
}

proc first_order {a state in} {
    set u [expr {[dict exists $in u] ? [dict get $in u] : 0.0}]
    set y [expr {$a * $state + $u}]
    return [list $y [dict create y $y]]
}

# y[n] = a y[n-1] + u[n]: the sum of h^2 is 1/(1 - a^2).
test noise_first_order_gain {
    foreach a {0.5 -0.9 0.99} {
        set sums [noise::energy [list first_order $a] 0.0 {u 1.0}]
        check_close [dict get $sums y] [expr {1.0 / (1.0 - $a * $a)}] [expr {1e-9 / (1.0 - $a * $a)}] "noise gain at a = $a"
    }
    check_error {noise::energy {first_order 1.0} 0.0 {u 1.0} 5000} {NOISE DATA} {has not died away}
}

# The lattice from the input: (1 - A)/2 and (1 + A)/2, with sums of h^2 (1 - alpha)/2 and
# (1 + alpha)/2 at every beta.
test noise_lattice_from_input {
    foreach beta {-0.5 0.0 0.75} alpha {0.75 0.5 0.9375} {
        set state {0.0 0.0 0.0}
        set band {}
        set notch {}
        for {set n 0} {$n < 600} {incr n} {
            lassign [noise::lattice_step $beta $alpha $state [expr {$n == 0 ? {x 1.0} : {}}]] state outs
            lappend band [dict get $outs band]
            lappend notch [dict get $outs notch]
        }
        foreach w {0.4 1.2 2.6} {
            foreach name {band notch} want [list [exact_bp $beta $alpha 1.0 $w] [exact_n $beta $alpha 1.0 $w]] {
                set re 0.0
                set im 0.0
                set k 0
                foreach h [set $name] {
                    set re [expr {$re + $h * cos($w * $k)}]
                    set im [expr {$im - $h * sin($w * $k)}]
                    incr k
                }
                check_close [expr {hypot($re, $im)}] $want 1e-9 "$name at beta $beta, alpha $alpha, w $w"
            }
        }
        set sums [noise::energy [list noise::lattice_step $beta $alpha] {0.0 0.0 0.0} {x 1.0}]
        check_close [dict get $sums band] [expr {(1.0 - $alpha) / 2.0}] 1e-9 "band sum of h^2"
        check_close [dict get $sums notch] [expr {(1.0 + $alpha) / 2.0}] 1e-9 "notch sum of h^2"
    }
}

# S holds five 600 fF units over one: its caps leave 5 kT/C, its reset kT/C.
test noise_stage_charge {
    set ota [dict create]
    foreach stage $noise::stages { dict set ota $stage 0.0 }
    set u [noise::cmim 20]
    foreach row [noise::sources $ota] {
        lassign $row stage kind variance
        if {$stage eq "s" && $kind eq "sampled"} { check_close [expr {$variance / [noise::ktc $u]}] 5.0 1e-9 "S's caps in kT/C" }
        if {$stage eq "s" && $kind eq "reset"} { check_close [expr {$variance / [noise::ktc $u]}] 1.0 1e-9 "S's reset in kT/C" }
        if {$stage eq "d" && $kind eq "sampled"} { check_close [expr {$variance / [noise::ktc [noise::cmim 10]]}] 1.0 1e-9 "D's cap in kT/C" }
    }
}

# A .noise output with every stage, each source line given by the script.
proc noise_log {dir lines_of} {
    set out "op d 1.65 i 1.65 g1 1.65 g0 1.65 qh 1.65 qs 1.65 s 1.65 v 1.65 bp 1.65 n 1.65 sw 1.65\n"
    foreach stage $noise::stages {
        append out "begin $stage\n"
        # 60 sources whose root sum is 2.9e-4 V, one of them named with spaces
        for {set k 0} {$k < 59} {incr k} { append out "onoise_total_n.x$stage.xota.m$k = 3.743884e-05\n" }
        append out "onoise_total_n.x$stage.xr.nr1_body thermal noise = 3.743884e-05\n"
        append out [{*}$lines_of $stage]
        append out "end $stage\n"
    }
    append out "switch 6.42e-05\n"
    set path [file join $dir out.txt]
    ::cases::write $path $out
    return $path
}
proc total_line {value stage} { return "onoise_total = $value\n" }
proc total_unless {skip stage} { return [expr {$stage eq $skip ? {} : "onoise_total = 2.9e-04\n"}] }

test noise_log_good {
    set dir [scratch noise_good]
    set log [noise::read_log [noise_log $dir {total_line 2.9e-04}]]
    check_close [dict get $log stage qs total] 2.9e-04 1e-12 "Q's total"
    check_close [dict get $log switch] 6.42e-05 1e-12 "switch"
}

test noise_log_garbled {
    set dir [scratch noise_garbled]
    check_error {noise::read_log [noise_log $dir {total_line 2.9e-0.4}]} {NOISE FILE} {'2.9e-0.4' is not a number}
    check_error {noise::read_log [noise_log $dir {total_line nan}]} {NOISE FILE} {'nan' is not a number}
    check_error {noise::read_log [noise_log $dir {total_line -2.9e-04}]} {NOISE FILE} {is negative}
    check_error {noise::read_log [noise_log $dir {total_unless s}]} {NOISE FILE} {no onoise_total for stage s}
    check_error {noise::read_log [file join $dir missing.txt]} {NOISE FILE} {no simulator output}
    check_error {noise::read_log [noise_log $dir {total_line 2.0e-04}]} {NOISE FILE} {stage \S+'s sources add to 0.00029}
    check_error {noise::read_log [noise_log $dir {total_line "2.9e-04\nTimestep too small"}]} {NOISE FILE} {is not a source of stage d}
}

test noise_spectrum_garbled {
    set dir [scratch noise_spectrum]
    set rows {}
    for {set k 0} {$k <= 180} {incr k} {
        lappend rows [format " %.10e  %.10e  %.10e " [expr {10.0 * pow(10.0, $k / 20.0)}] 3e-08 1.4e-08]
    }
    ::cases::write $dir/good.txt "[join $rows \n]\n"
    set spectrum [noise::read_spectrum $dir/good.txt]
    check_close [noise::density_at $spectrum in 1e6] 1.4e-08 1e-20 "input density at 1 MHz"
    ::cases::write $dir/garbled.txt "[join [lreplace $rows 40 40 { 1.0e+03  3.0e-0.8  1.4e-08 }] \n]\n"
    check_error {noise::read_spectrum $dir/garbled.txt} {NOISE FILE} {line 41: '3.0e-0.8' is not a number}
    ::cases::write $dir/short.txt "[join [lrange $rows 0 50] \n]\n"
    check_error {noise::read_spectrum $dir/short.txt} {NOISE FILE} {fewer than 100}
    ::cases::write $dir/negative.txt "[join [lreplace $rows 60 60 { 1.0e+04  -3.0e-08  1.4e-08 }] \n]\n"
    check_error {noise::read_spectrum $dir/negative.txt} {NOISE FILE} {negative density}
    ::cases::write $dir/fields.txt "[join [lreplace $rows 70 70 { 3.0e+04  3.0e-08 }] \n]\n"
    check_error {noise::read_spectrum $dir/fields.txt} {NOISE FILE} {line 71 has 2 fields}
}

# A white OTA density through y[n] = a y[n-1] + u[n]: below fs/2 Parseval gives
# (fs/2) sum h^2 less the stretch under 1 kHz; above fs/2 it folds in as white noise.
test noise_shaped_white {
    set freqs {}
    for {set k 0} {$k <= 80} {incr k} { lappend freqs [expr {1e3 * pow(10.0, $k / 20.0)}] }
    set freqs [lsort -real [concat $freqs 5e5]]
    set density 10e-9
    set spectrum [dict create freq $freqs out [lmap f $freqs { set density }]]
    foreach a {0.5 -0.5} {
        set h [dict get [noise::impulse [list first_order $a] 0.0 {u 1.0}] y]
        set sum [expr {1.0 / (1.0 - $a * $a)}]
        set dc [expr {1.0 / pow(1.0 - $a, 2)}]
        set want [expr {$density * $density * (5e5 * $sum - 1e3 * $dc + (1e7 - 5e5) * $sum + 1e3 * log(1e3 / 10.0) * $dc)}]
        check_close [expr {[noise::shaped $spectrum $h] / $want}] 1.0 0.005 "white density through a = $a"
    }
}
