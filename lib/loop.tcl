# benlat OTA loops: loop gain, crossover and phase margin of the fixtures in benches/ota.sp.

namespace eval ::loop {
    # fixture names: stage letter and level (m mid-rail, l and h the output at vref + 0.8 V
    # and - 0.8 V, r the stage's other phase)
    variable stages {d i g q s v b n}
    variable levels {m l h r}
    # the gain is the least over the three output levels, the margin the lesser of the phases
    variable gain_levels {m l h}
    variable margin_levels {m r}
}

# Failures carry an error code: LOOP FILE (unreadable data), LOOP INVALID (no crossover).
proc ::loop::fail {kind message} {
    return -code error -errorcode [list LOOP $kind] $message
}

# Vectors that the deck writes for one fixture, in order: the summing node and the gate of
# the voltage-injected copy, the currents into the summing node and into the gate of the
# current-injected copy.
proc ::loop::vectors {fixture} {
    return [list "v(x${fixture}v.x)" "v(x${fixture}v.inn)" "i(v.x${fixture}i.vx)" "i(v.x${fixture}i.vg)"]
}

proc ::loop::fixtures {} {
    variable stages
    variable levels
    set out {}
    foreach stage $stages {
        foreach level $levels { lappend out $stage$level }
    }
    return $out
}

# The deck: the fixtures of ota.sp with the cells from the netlist, every fixture line written
# twice, with the voltage (vac=1) and with the current (iac=1) injected, and the AC data of
# every fixture in wave.txt.
proc ::loop::deck {header netlist root title} {
    set chan [open [file join $root benches ota.sp] r]
    set text [::read $chan]
    close $chan
    set body {}
    set found {}
    set inside 0
    foreach line [lrange [split $text \n] 1 end] {
        set key [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$key in {.include .inc .end}} continue
        if {$key eq ".subckt"} { set inside 1 }
        if {$key eq ".ends"} { set inside 0 }
        if {!$inside && [regexp {^X([A-Za-z])([a-z])\s+(.*\sfixture_\w+\s.*)$} $line -> stage level rest]} {
            set fixture [string tolower $stage$level]
            lappend found $fixture
            lappend body "X${fixture}v $rest vac=1" "X${fixture}i $rest iac=1u"
            continue
        }
        lappend body $line
    }
    set missing {}
    foreach fixture [fixtures] {
        if {$fixture ni $found} { lappend missing $fixture }
    }
    if {[llength $missing]} { fail FILE "benches/ota.sp has no fixture [join $missing {, }]" }
    set saved {}
    foreach fixture [fixtures] { lappend saved {*}[vectors $fixture] }
    return [join [list \
        "* benlat OTA loops, $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        {*}$body \
        ".control" \
        "set wr_vecnames" \
        "set wr_singlescale" \
        "run" \
        "wrdata wave.txt [join $saved]" \
        ".endc" \
        ".end"] \n]\n
}

# The deck's wave.txt: a dict fixture -> {freq tv ti}, tv the voltage ratio -v(x)/v(inn) and
# ti the current ratio i(x)/i(inn), each a list of complex {re im}.
proc ::loop::data {path} {
    if {![file exists $path]} { fail FILE "no loop data $path" }
    set chan [open $path r]
    set lines [split [string trim [::read $chan]] \n]
    close $chan
    set want {frequency}
    foreach fixture [fixtures] {
        foreach name [vectors $fixture] { lappend want $name $name }
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $want} {
        set where 0
        while {[lindex $header $where] eq [lindex $want $where]} { incr where }
        fail FILE "$path: column [expr {$where + 1}] is '[lindex $header $where]', not '[lindex $want $where]'"
    }
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set columns {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $want]} { fail FILE "$path line $row has [llength $fields] fields, not [llength $want]" }
        foreach field $fields {
            if {![regexp $number $field]} { fail FILE "$path line $row: '$field' is not a number" }
        }
        lappend columns $fields
    }
    if {[llength $columns] < 2} { fail FILE "$path holds [llength $columns] frequencies" }
    set out [dict create]
    set k 1
    foreach fixture [fixtures] {
        set freq {}
        set tv {}
        set ti {}
        foreach fields $columns {
            lassign [lrange $fields $k [expr {$k + 7}]] xr xi nr ni cxr cxi cgr cgi
            lappend freq [lindex $fields 0]
            lappend tv [cdiv [list [expr {-$xr}] [expr {-$xi}]] [list $nr $ni]]
            lappend ti [cdiv [list $cxr $cxi] [list $cgr $cgi]]
        }
        dict set out $fixture [list $freq $tv $ti]
        incr k 8
    }
    return $out
}

# Complex quotient a/b of {re im} pairs; a zero b gives {Inf 0}, the limit that loop_gain
# takes (no current into the gate).
proc ::loop::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} { return {Inf 0.0} }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Loop gain from the two injections (Middlebrook): T = (Tv Ti - 1)/(Tv + Ti + 2). With no
# current into the gate (Ti infinite) T is Tv.
proc ::loop::loop_gain {tv ti} {
    if {[lindex $ti 0] eq "Inf"} { return $tv }
    lassign $tv vr vi
    lassign $ti ir ii
    set num [list [expr {$vr * $ir - $vi * $ii - 1.0}] [expr {$vr * $ii + $vi * $ir}]]
    set den [list [expr {$vr + $ir + 2.0}] [expr {$vi + $ii}]]
    return [cdiv $num $den]
}

# DC gain (dB, at the first frequency), crossover (Hz, the first fall of |T| through 1,
# interpolated in dB over log f) and phase margin (deg, 180 plus the phase there) of T given
# as lists of frequencies and complex values. The phase is unwrapped from the last point where
# |T| is still 10 or more, where a single-stage loop lags by about 90 deg: below it, the
# fixtures' DC loop rings near 10 Hz and turns the phase by half turns that no grid resolves.
proc ::loop::figures {freq t} {
    set pi [expr {acos(-1.0)}]
    set db {}
    set phase {}
    foreach value $t {
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} { fail INVALID "the loop gain is zero" }
        lappend db [expr {20.0 * log10($magnitude)}]
        lappend phase [expr {atan2($im, $re)}]
    }
    set gain [lindex $db 0]
    for {set k 0} {$k + 1 < [llength $db]} {incr k} {
        set a [lindex $db $k]
        set b [lindex $db [expr {$k + 1}]]
        if {$a >= 0.0 && $b < 0.0} {
            set start $k
            while {$start > 0 && [lindex $db $start] < 20.0} { incr start -1 }
            set last [lindex $phase $start]
            for {set j [expr {$start + 1}]} {$j <= $k + 1} {incr j} {
                set p [lindex $phase $j]
                while {$p - $last > $pi} { set p [expr {$p - 2.0 * $pi}] }
                while {$p - $last < -$pi} { set p [expr {$p + 2.0 * $pi}] }
                lset phase $j $p
                set last $p
            }
            set u [expr {$a / ($a - $b)}]
            set fa [expr {log([lindex $freq $k])}]
            set fb [expr {log([lindex $freq [expr {$k + 1}]])}]
            set fc [expr {exp($fa + $u * ($fb - $fa))}]
            set pa [lindex $phase $k]
            set pc [expr {$pa + $u * ([lindex $phase [expr {$k + 1}]] - $pa)}]
            return [dict create gain_db $gain fc_hz $fc pm_deg [expr {180.0 + $pc * 180.0 / $pi}]]
        }
    }
    fail INVALID "|T| does not fall through 1 (from [format %.1f $gain] dB to [format %.1f [lindex $db end]] dB)"
}

# Figures of every fixture from the deck's data: dict fixture -> figures.
proc ::loop::all {data} {
    set out [dict create]
    dict for {fixture entry} $data {
        lassign $entry freq tv ti
        set t [lmap a $tv b $ti {loop_gain $a $b}]
        if {[catch {figures $freq $t} f]} { fail INVALID "fixture $fixture: $f" }
        dict set out $fixture $f
    }
    return $out
}

# Each stage's figures: its gain (the least over gain_levels), its margin (the least over
# margin_levels) and its mid-rail crossover; a dict stage -> {gain_db pm_deg fc_hz}.
proc ::loop::stages {figures} {
    variable stages
    variable gain_levels
    variable margin_levels
    set out [dict create]
    foreach stage $stages {
        set gain [::tcl::mathfunc::min {*}[lmap level $gain_levels {dict get $figures $stage$level gain_db}]]
        set pm [::tcl::mathfunc::min {*}[lmap level $margin_levels {dict get $figures $stage$level pm_deg}]]
        dict set out $stage [list $gain $pm [dict get $figures ${stage}m fc_hz]]
    }
    return $out
}

# The bench's figure lines: every stage's gain and margin under the rows' names and under
# its own, its mid-rail crossover, and the margin of D's reset loop.
proc ::loop::lines {figures} {
    set lines {}
    dict for {stage entry} [stages $figures] {
        lassign $entry gain pm fc
        lappend lines "gain_db = [format %.4f $gain]" "gain_db_$stage = [format %.4f $gain]" \
            "pm_deg = [format %.4f $pm]" "pm_deg_$stage = [format %.4f $pm]" "fc_hz_$stage = [format %.6g $fc]"
    }
    lappend lines "pm_d_reset_deg = [format %.4f [dict get $figures dr pm_deg]]"
    return $lines
}
