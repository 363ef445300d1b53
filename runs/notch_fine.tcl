# The worst mismatch sample of a make notch-corners run again at half the step bound (5 ns),
# with the header and netlist that signoff wrote for that sample.
# Usage: tclsh runs/notch_fine.tcl  (after signoff sim runs/notch_corners.toml notch)
set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build signoff notch_corners.sim.notch spec notch]
set step 5n

# each sample's depth from its command log: folder -> dB
set depths [dict create]
foreach dir [lsort [glob -nocomplain -type d -directory $runs *_sample_*]] {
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
dict for {dir depth} $depths {
    if {$worst eq {} || $depth < [dict get $depths $worst]} { set worst $dir }
}
set fine [file join [file dirname $worst] "[file tail $worst]_$step"]
file delete -force $fine
file mkdir $fine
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
puts "notch [file tail $worst], the worst sample: [format %.2f [dict get $depths $worst]] dB at a 10 ns step bound, [format %.2f $depth] dB at $step"
