# benlat notch bench, after its run: notch depth of the impulse response in $SIGNOFF_DIR/wave.txt.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

# The deck's step must be at measure::step_time (39.75 us), as in the lattice bench, and it
# must run for measure::stop_time of the samples read: the default length, or the number that
# is the script's argument.
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq {}} {
    puts stderr "notch_post: SIGNOFF_DIR is not set"
    exit 1
}
set wave [file join $env(SIGNOFF_DIR) wave.txt]
set samples [lindex $argv 0]
if {$samples ne {} && (![string is integer -strict $samples] || $samples < 16)} {
    puts stderr "notch_post: '$samples' is not a number of samples"
    exit 1
}
if {[catch {measure::impulse_file $wave {} $samples} r options]} {
    if {[dict get $options -errorcode] eq {MEASURE INVALID}} {
        puts "depth_db = nan"
        puts "note: the notch response does not count: $r"
        exit 0
    }
    puts stderr "notch_post: can't measure $wave: $r"
    exit 1
}
puts "depth_db = [format %.4f [dict get $r depth_db]]"
