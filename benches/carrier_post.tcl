# benlat carrier bench, after its run: selection of the fs/4 carrier over the fs/8 tone.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

# The deck writes wave.txt (wrdata, as the impulse benches) and window.txt, one number:
# the time in seconds of the clock's rising edge that starts the first of the 64
# samples (echo it in the deck's control section). The samples are the 64 whose p1
# falling edge follows that time.
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq {}} {
    puts stderr "carrier_post: SIGNOFF_DIR is not set"
    exit 1
}
set dir $env(SIGNOFF_DIR)
if {[catch {
    set start [measure::read_window [file join $dir window.txt]]
    measure::carrier [measure::read_wave [file join $dir wave.txt]] $start
} r options]} {
    if {[dict get $options -errorcode] eq {MEASURE INVALID}} {
        puts "sel_db = nan"
        puts "note: the carrier response does not count: $r"
        exit 0
    }
    puts stderr "carrier_post: can't measure the carrier in $dir: $r"
    exit 1
}
puts "sel_db = [format %.4f [dict get $r sel_db]]"
