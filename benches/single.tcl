# benlat notch and carrier benches: one whole-core run each, restarted as the lattice's are.
# Usage: tclsh benches/single.tcl notch|carrier|top  (a signoff command bench)
#        tclsh benches/single.tcl notch SAMPLES [STEP]  (the notch read over SAMPLES samples,
#        and with STEP the run's one maximum time step, not restarted with another)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib runner.tcl]

namespace eval ::single {
    # bench -> {body post parameters}; top is the carrier through the IP with its code
    # register, which loads the codes after reset
    variable benches [dict create \
        notch [list impulse.sp notch_post.tcl [list [::runner::bits 0 12] {*}[measure::impulse_params]]] \
        carrier [list carrier.sp carrier_post.tcl [list [::runner::bits 0 12] {*}[measure::carrier_params]]] \
        top [list top_carrier.sp carrier_post.tcl [list [::runner::bits 0 12 vddd] {*}[measure::carrier_params]]]]
}

proc ::single::main {bench {samples {}} {step {}}} {
    variable benches
    global root
    if {![dict exists $benches $bench]} {
        puts stderr "single: no bench $bench; give notch, carrier or top"
        exit 1
    }
    lassign [dict get $benches $bench] body post parameters
    set post_args {}
    if {$samples ne {}} {
        if {$bench ne "notch" || ![string is integer -strict $samples] || $samples < 16} {
            puts stderr "single: a length of '$samples' samples is for the notch alone, 16 or more"
            exit 1
        }
        set parameters [list [::runner::bits 0 12] {*}[measure::impulse_params $samples]]
        set post_args [list $samples]
    }
    if {$step ne {}} {
        if {![regexp {^[0-9.]+n$} $step]} {
            puts stderr "single: a maximum step of '$step', not a number of ns such as 5n"
            exit 1
        }
        set ::runner::steps [list $step]
    }
    lassign [::runner::settings] header netlist top corner command
    set dir [file join $top run_$bench]
    set text [join [list "* benlat $bench, corner $corner" \
        ".include \"$header\"" ".include \"$netlist\"" {*}$parameters \
        ".param tmax=[lindex $::runner::steps 0]" \
        ".include \"[file join $root benches $body]\"" ".end"] \n]\n
    # the run's length, by which it waits for a slot, from the deck's stop time
    regexp -line {^\.param tstop=(\S+)$} $text -> stop
    ::runner::run_or_exit single [list $bench $dir $text] $netlist $command \
        [dict create $bench [::runner::clocks $stop $measure::period]]
    # figures that the deck prints itself (the carrier's power_mw)
    set chan [open [file join $dir ngspice.log] r]
    foreach line [split [read $chan] \n] {
        if {[regexp {^\s*(power_mw)\s*=\s*(\S+)} $line -> name value]} { puts "$name = $value" }
    }
    close $chan
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec [info nameofexecutable] [file join $root benches $post] {*}$post_args 2>@ stderr} out]} {
        puts stderr "single: $post failed: $out"
        exit 1
    }
    puts $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::single::main {*}$::argv
}
