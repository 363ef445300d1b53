# benlat OTA bench: every OTA of the lattice in its own position, loads and phases
# (benches/ota.sp), its loop read with the voltage and the current injected.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib runner.tcl]
source [file join $root lib loop.tcl]

lassign [runner::settings] header netlist top corner command
set dir [file join $top ota]
if {[catch {loop::deck $header $netlist $root "corner $corner"} deck]} {
    puts stderr "ota: $deck"
    exit 1
}
runner::run_or_exit ota [list ota $dir $deck] $netlist $command [dict create ota 0]
if {[catch {loop::lines [loop::all [loop::data [file join $dir wave.txt]]]} lines]} {
    puts stderr "ota: $lines"
    exit 1
}
foreach line $lines { puts $line }
