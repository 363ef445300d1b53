# benlat lattice bench: five impulse runs at one corner, in parallel, and their figures.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

namespace eval ::lattice {
    # (beta code, alpha code, samples read): three centres at alpha 12, then two alphas at
    # beta 0. Each reads enough of its response for the exact biquad's figures to stand
    # within 0.005% (alpha 8 and 12); at alpha 15 (pole radius 0.968) only the centre is
    # used, and 96 samples leave it exact at beta 0 (tests: truncation_floor).
    variable runs {{-32 12 80} {0 12 80} {48 12 80} {0 8 48} {0 15 96}}
    variable pending 0
    # Maximum time steps, one an attempt. A whole-core run can stop with "Timestep too
    # small" at a clock edge (doc/failures/core-timestep-gear.rst); it is then run again
    # from the start with another step grid, and the figures come from that complete run.
    # 25 ns bounds the step between the clock edges, where the circuit is settled; near the
    # edges the error control sets it (a run at 5 ns is compared in doc/design.rst).
    variable steps {25n 20.5n 16.5n}
}

# .param line of the code bits: beta 7-bit two's complement b6..b0, alpha a3..a0.
proc ::lattice::bits {beta alpha} {
    if {$beta < -64 || $beta > 63} { error "beta code $beta is outside -64..63" }
    if {$alpha < 0 || $alpha > 15} { error "alpha code $alpha is outside 0..15" }
    set u [expr {$beta & 0x7f}]
    set words {}
    for {set i 6} {$i >= 0} {incr i -1} {
        lappend words "b${i}v=[expr {($u >> $i) & 1 ? {{vdd}} : 0}]"
    }
    for {set i 3} {$i >= 0} {incr i -1} {
        lappend words "a${i}v=[expr {($alpha >> $i) & 1 ? {{vdd}} : 0}]"
    }
    return ".param [join $words]"
}

proc ::lattice::name {beta alpha} {
    return [format "run_%s_%d" [string map {- m} $beta] $alpha]
}

# The body benches/impulse.sp holds the core, its sources and loads, .tran to {tstop},
# vin up 100 mV at {tstep} for one period, and in its control section wr_singlescale,
# wr_vecnames and "wrdata wave.txt p1 p2 vband vnotch vin vref".
proc ::lattice::deck {beta alpha N header netlist root corner} {
    return [join [list \
        "* benlat lattice impulse, beta code $beta, alpha code $alpha, $N samples, corner $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [bits $beta $alpha] \
        ".param tmax=[lindex $::lattice::steps 0]" \
        ".param tstep=[format %.10g [measure::step_time]]" \
        ".param tstop=[format %.10g [measure::stop_time $N]]" \
        ".include \"[file join $root benches impulse.sp]\"" \
        ".end"] \n]\n
}

# Lines of a simulator log that void its run.
proc ::lattice::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open|^\s*Undefined parameter|Too (few|many) parameters for subcircuit|is not a valid .* line, ignored|Message: .*(failed to|cannot open|mismatched)} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ::lattice::drain {chan log dir} {
    variable status
    variable pending
    puts -nonewline $log [read $chan]
    if {![eof $chan]} return
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    set code 0
    if {[catch {close $chan} message options]} {
        set why [dict get $options -errorcode]
        switch -- [lindex $why 0] {
            CHILDSTATUS { set code "exit code [lindex $why 2]" }
            CHILDKILLED { set code "killed by [lindex $why 2]" }
            default { set code $message }
        }
    }
    close $log
    set status($dir) $code
    incr pending -1
}

# Run the simulator in each folder at once (deck.sp there, one thread each through its
# .spiceinit). Returns a dict folder -> problem, empty for a good run.
proc ::lattice::simulate {dirs command} {
    variable status
    variable pending
    array unset status
    set pending 0
    set here [pwd]
    foreach dir $dirs {
        file delete [file join $dir wave.txt]
        set log [open [file join $dir ngspice.log] w]
        cd $dir
        set failed [catch {open |[list {*}$command -b deck.sp 2>@1] r} chan]
        cd $here
        if {$failed} {
            close $log
            set status($dir) "did not start: $chan"
            continue
        }
        fconfigure $chan -blocking 0 -translation binary
        fileevent $chan readable [list ::lattice::drain $chan $log $dir]
        incr pending
    }
    while {$pending > 0} { vwait ::lattice::pending }
    set out [dict create]
    foreach dir $dirs {
        set problem $status($dir)
        if {$problem eq "0"} { set problem {} }
        if {$problem eq {}} {
            set chan [open [file join $dir ngspice.log] r]
            set found [log_errors [read $chan]]
            close $chan
            if {[llength $found]} { set problem "printed: [lindex $found 0]" }
        }
        if {$problem eq {} && ![file exists [file join $dir wave.txt]]} { set problem "wrote no wave.txt" }
        dict set out $dir $problem
    }
    return $out
}

# simulate, then run again each folder whose run stopped with "Timestep too small", with the
# next maximum step; every restart is reported on stderr and as a note line.
proc ::lattice::simulate_all {dirs command} {
    variable steps
    set problems [simulate $dirs $command]
    foreach step [lrange $steps 1 end] {
        set again {}
        foreach dir $dirs {
            if {[dict get $problems $dir] eq {}} continue
            set chan [open [file join $dir ngspice.log] r]
            set log [read $chan]
            close $chan
            if {[string match -nocase "*timestep too small*" $log]} { lappend again $dir }
        }
        if {![llength $again]} break
        foreach dir $again {
            puts "note: [file tail $dir] stopped ([dict get $problems $dir]); run again with a maximum step of $step"
            puts stderr "lattice: [file tail $dir] run again with a maximum step of $step"
            set path [file join $dir deck.sp]
            set chan [open $path r]
            set text [read $chan]
            close $chan
            regsub -line {^\.param tmax=.*$} $text ".param tmax=$step" text
            set chan [open $path w]
            puts -nonewline $chan $text
            close $chan
            file rename -force [file join $dir ngspice.log] [file join $dir ngspice.stopped.log]
        }
        dict for {dir problem} [simulate $again $command] { dict set problems $dir $problem }
    }
    return $problems
}

proc ::lattice::fixed {x} {
    return [format %.4f $x]
}

# Figure lines from the measured runs: a dict "beta alpha" (codes) -> {valid RESPONSE}
# (the dict of measure::response) or {invalid REASON}. Valid figures first, then nan
# ones, then a note for each run that does not count.
proc ::lattice::figures {results} {
    set valid {}
    set void {}
    set notes {}
    dict for {key r} $results {
        if {[lindex $r 0] ne "valid"} {
            lassign $key beta alpha
            lappend notes "note: run beta code $beta alpha code $alpha does not count: [lindex $r 1]"
        }
    }
    set centres {{-32 12} {0 12} {48 12}}
    foreach {figure how} {f0_err_pct f0 bw_err_pct wb bp_gain_db gain} {
        foreach key $centres {
            lassign $key beta alpha
            if {![counts $results $key]} { lappend void "$figure = nan"; continue }
            set r [lindex [dict get $results $key] 1]
            switch $how {
                f0 {
                    set w [measure::ideal_w0 [expr {$beta / 64.0}]]
                    set v [expr {([dict get $r f0] - $w) / $w * 100.0}]
                }
                wb {
                    set w [measure::ideal_wb [expr {$alpha / 16.0}]]
                    set v [expr {([dict get $r wb] - $w) / $w * 100.0}]
                }
                gain { set v [measure::db [dict get $r gain]] }
            }
            lappend valid "$figure = [fixed $v]"
        }
    }
    if {[counts $results {*}$centres]} {
        set bws {}
        foreach key $centres { lappend bws [dict get [lindex [dict get $results $key] 1] wb] }
        lappend valid "bw_spread_pct = [fixed [spread $bws]]"
    } else {
        lappend void "bw_spread_pct = nan"
    }
    if {[counts $results {0 8} {0 15}]} {
        set a [dict get [lindex [dict get $results {0 8}] 1] f0]
        set b [dict get [lindex [dict get $results {0 15}] 1] f0]
        lappend valid "f0_shift_pct = [fixed [expr {abs($a - $b) / acos(0.0) * 100.0}]]"
    } else {
        lappend void "f0_shift_pct = nan"
    }
    if {[counts $results {0 12}]} {
        lappend valid "notch_db = [fixed [dict get [lindex [dict get $results {0 12}] 1] depth_db]]"
    } else {
        lappend void "notch_db = nan"
    }
    return [concat $valid $void $notes]
}

# Whether every run of the keys was measured and counts.
proc ::lattice::counts {results args} {
    foreach key $args {
        if {![dict exists $results $key] || [lindex [dict get $results $key] 0] ne "valid"} { return 0 }
    }
    return 1
}

# (max - min) / mean, in percent.
proc ::lattice::spread {values} {
    set hi [tcl::mathfunc::max {*}$values]
    set lo [tcl::mathfunc::min {*}$values]
    return [expr {($hi - $lo) / [measure::mean $values] * 100.0}]
}

proc ::lattice::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        puts stderr "lattice: $name is not set; signoff sets it for a command bench"
        exit 1
    }
    return $::env($name)
}

proc ::lattice::main {} {
    variable runs
    global root
    set header [file normalize [need SIGNOFF_HEADER]]
    set netlist [file normalize [need SIGNOFF_NETLIST]]
    set top [file normalize [need SIGNOFF_DIR]]
    set corner [need SIGNOFF_CORNER]
    # The simulator; a test points BENLAT_NGSPICE at a script of its own.
    set command ngspice
    if {[info exists ::env(BENLAT_NGSPICE)] && $::env(BENLAT_NGSPICE) ne {}} { set command $::env(BENLAT_NGSPICE) }
    set dirs {}
    foreach run $runs {
        lassign $run beta alpha N
        set dir [file join $top [name $beta $alpha]]
        file mkdir $dir
        set chan [open [file join $dir deck.sp] w]
        puts -nonewline $chan [deck $beta $alpha $N $header $netlist $root $corner]
        close $chan
        lappend dirs $dir
    }
    set problems [simulate_all $dirs $command]
    set failed 0
    foreach run $runs dir $dirs {
        set problem [dict get $problems $dir]
        if {$problem ne {}} {
            puts stderr "lattice: run [lindex $run 0] [lindex $run 1] failed: $problem; see [file join $dir ngspice.log]"
            set failed 1
        }
    }
    if {$failed} { exit 1 }
    set results [dict create]
    foreach run $runs dir $dirs {
        set wave [file join $dir wave.txt]
        set key [lrange $run 0 1]
        if {[catch {measure::impulse_file $wave {} [lindex $run 2]} r options]} {
            if {[dict get $options -errorcode] eq {MEASURE INVALID}} {
                dict set results $key [list invalid $r]
                continue
            }
            puts stderr "lattice: run [lindex $run 0] [lindex $run 1] can't be measured: $r"
            set failed 1
            continue
        }
        dict set results $key [list valid $r]
    }
    if {$failed} { exit 1 }
    foreach line [figures $results] { puts $line }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::lattice::main
}
