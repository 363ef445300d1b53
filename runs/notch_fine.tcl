# The worst mismatch sample of a make notch-corners run again at half the step bound (5 ns),
# with the header and netlist that signoff wrote for that sample; or the sample named, such
# as slow_cold_sample_5, as soon as its own run has ended.
# Usage: tclsh runs/notch_fine.tcl [SAMPLE]  (after signoff sim runs/notch_corners.toml notch)
set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build signoff notch_corners.sim.notch spec notch]
set step 5n

# each sample's depth from its command log: folder -> dB; with a sample named, the others may
# still be running
set depths [dict create]
foreach dir [lsort [glob -nocomplain -type d -directory $runs *_sample_*]] {
    if {![regexp {_sample_[0-9]+$} $dir]} continue
    if {[llength $argv] && [file tail $dir] ne [lindex $argv 0]} continue
    set chan [open [file join $dir command.log] r]
    set text [read $chan]
    close $chan
    set found [regexp -all -inline -line {^depth_db = (\S+)$} $text]
    if {[llength $found] != 2 || ![regexp {^[-+]?[0-9]+(\.[0-9]*)?$} [lindex $found 1]]} {
        puts stderr "notch_fine: $dir/command.log has no one depth_db in dB"
        exit 1
    }
    dict set depths $dir [lindex $found 1]
}
if {[dict size $depths] == 0} {
    puts stderr "notch_fine: no samples under $runs"
    exit 1
}
set worst {}
set named [lindex $argv 0]
dict for {dir depth} $depths {
    if {$named ne {}} {
        if {[file tail $dir] eq $named} { set worst $dir }
    } elseif {$worst eq {} || $depth < [dict get $depths $worst]} {
        set worst $dir
    }
}
if {$worst eq {}} {
    puts stderr "notch_fine: no finished sample $named under $runs"
    exit 1
}
set what [expr {$named eq {} ? "the worst sample" : "the sample named"}]
set fine [file join [file dirname $worst] "[file tail $worst]_$step"]
file delete -force $fine
file mkdir $fine
# ngspice's start-up file (the kit's OSDI models, one thread), as signoff gives it
set env(SPICE_USERINIT_DIR) [file join [file dirname [file dirname $runs]] spice]
set env(PDK) ihp-sg13g2
set env(SIGNOFF_HEADER) [file join $worst header.spice]
set env(SIGNOFF_NETLIST) [file join $worst cells.spice]
set env(SIGNOFF_DIR) $fine
regexp {^(.*)_sample_[0-9]+$} [file tail $worst] -> env(SIGNOFF_CORNER)
if {[catch {exec [info nameofexecutable] [file join $root benches single.tcl] notch 256 $step 2>@ stderr} out]} {
    puts stderr "notch_fine: the run at a $step step failed: $out"
    exit 1
}
if {![regexp -line {^depth_db = (\S+)$} $out -> depth]} {
    puts stderr "notch_fine: no depth_db from the run at a $step step: $out"
    exit 1
}
puts "notch [file tail $worst], $what: [format %.2f [dict get $depths $worst]] dB at a 10 ns step bound, [format %.2f $depth] dB at $step"
