# Stand-in for ngspice in the tests of the whole-core benches and the runner: copies a case to
# wave.txt. For an OTA loop deck it copies the data file that BENLAT_FAKE_OTA names.
# Called as the bench calls ngspice (-b deck.sp), in the run's folder. BENLAT_FAKE_CASES
# holds lat_<beta code>_<alpha code>.txt (m for minus); BENLAT_FAKE_FAIL "BETA ALPHA HOW"
# makes that run fail: HOW is exit (exit code 1), error (an error line, exit 0), nowave,
# stall ("Timestep too small" while the deck's maximum step is 10n, the first of the grid),
# stallnow (the same, at once, without the half second that every other run takes) or
# stallall (always).
lassign $argv flag deck
if {$flag ne "-b" || ![file exists $deck]} { puts "fake: called as $argv"; exit 2 }
set chan [open $deck r]
set text [read $chan]
close $chan
if {[string match "\\* benlat OTA loops*" $text]} {
    if {![info exists env(BENLAT_FAKE_OTA)] || ![file readable $env(BENLAT_FAKE_OTA)]} { puts "fake: no OTA data"; exit 2 }
    file copy -force $env(BENLAT_FAKE_OTA) wave.txt
    exit 0
}
if {![regexp -line {^\.param (b6v=.*a0v=\S+)$} $text -> words]} { puts "fake: no code bits in $deck"; exit 2 }
set beta 0
set alpha 0
foreach word $words {
    regexp {^([ab])(\d)v=(.*)$} $word -> which bit value
    set on [expr {$value eq "{vdd}" ? 1 : $value eq "0" ? 0 : -1}]
    if {$on < 0} { puts "fake: bit $word is neither {vdd} nor 0"; exit 2 }
    if {$which eq "b"} { incr beta [expr {$on << $bit}] } else { incr alpha [expr {$on << $bit}] }
}
if {$beta >= 64} { incr beta -128 }
set how {}
if {[info exists env(BENLAT_FAKE_FAIL)]} {
    lassign $env(BENLAT_FAKE_FAIL) b a what
    if {$b == $beta && $a == $alpha} { set how $what }
}
puts "start [clock milliseconds]"
if {$how eq "stallnow" && [regexp -line {^\.param tmax=10n$} $text]} {
    puts "doAnalyses: TRAN:  Timestep too small; time = 6.6e-07, timestep = 1.25e-20: trouble with node \"vdd\""
    exit 1
}
after 500
puts "end [clock milliseconds]"
puts "fake run of beta code $beta alpha code $alpha"
if {$how eq "stall" && [regexp -line {^\.param tmax=10n$} $text] || $how eq "stallall"} {
    puts "doAnalyses: TRAN:  Timestep too small; time = 4.4e-05, timestep = 6.25e-21: trouble with node \"xcore.nbias\""
    exit 1
}
# A failing run may still leave a good-looking wave.txt behind.
if {$how ne "nowave"} {
    file copy -force [file join $env(BENLAT_FAKE_CASES) [format lat_%s_%d.txt [string map {- m} $beta] $alpha]] wave.txt
}
switch -- $how {
    exit { exit 1 }
    error { puts "Error: fake device model not found" }
}
