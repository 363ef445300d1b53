# bl_beta layout: the beta stage drawn from the kit's generators, run in build/layout
set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
# Magic reads a cell from disk before it draws one: start from no cells at all.
foreach file [glob -nocomplain bl_*.mag] {file delete $file}

# Folded-cascode OTA of cells/bl_ota.sp with its sizes and fingers, centred on x = 0.
# Rows from the top: PMOS sources, PMOS cascodes, NMOS cascodes, mirror, input pair, tail.
# Pairs that share a source are interleaved ABBA on one diffusion.
proc ota {} {
    global geometry strap ota
    set yA 58.0
    set yB 50.04
    set yC 42.08
    set yD 35.62
    set yE 28.16
    set yF 19.7

    # sources: fold1 and fold2 fingers ABBA about the shared vdd stripes
    set sd {}
    for {set i 0} {$i <= 8} {incr i} {lappend sd [lindex {fold1 vdd fold2 vdd} [expr {$i % 4}]]}
    device psrc sg13_hv_pmos 6 1 0 $yA $sd [lrepeat 8 pbias] {pbias top}

    # PMOS cascodes side by side
    device pcas1 sg13_hv_pmos 4 0.6 -3.2 $yB {mirror fold1 mirror fold1 mirror} [lrepeat 4 pcas] {pcas bottom}
    device pcas2 sg13_hv_pmos 4 0.6 3.2 $yB {out fold2 out fold2 out} [lrepeat 4 pcas] {pcas bottom}
    wire m2 0.38 [lindex $strap(pcas1,pcas) 0] [lindex $strap(pcas1,pcas) 2] [lindex $strap(pcas2,pcas) 1] [lindex $strap(pcas1,pcas) 2]

    # NMOS cascodes side by side
    device ncas1 sg13_hv_nmos 4 1 -3.2 $yC {mirror sink1 mirror} [lrepeat 2 ncas] {ncas top}
    device ncas2 sg13_hv_nmos 4 1 3.2 $yC {out sink2 out} [lrepeat 2 ncas] {ncas top}
    wire m2 0.38 [lindex $strap(ncas1,ncas) 0] [lindex $strap(ncas1,ncas) 2] [lindex $strap(ncas2,ncas) 1] [lindex $strap(ncas1,ncas) 2]

    # mirror ABBA
    device nmir sg13_hv_nmos 3 1 0 $yD {sink1 vss sink2 vss sink1} [lrepeat 4 mirror] {mirror top}

    # input pair ABBA on the shared tail stripes
    set sd {}
    set gates {}
    for {set i 0} {$i <= 16} {incr i} {lappend sd [lindex {fold1 tail fold2 tail} [expr {$i % 4}]]}
    for {set i 0} {$i < 16} {incr i} {lappend gates [lindex {inp inn inn inp} [expr {$i % 4}]]}
    # The tail strap lies next to the bar of inn (x), the fold straps away from it.
    device input sg13_hv_nmos 6 0.7 0 $yE $sd $gates {inp top inn bottom} {} {tail fold1 fold2}

    # tail
    set sd {}
    for {set i 0} {$i <= 6} {incr i} {lappend sd [lindex {tail vss} [expr {$i % 2}]]}
    device tail sg13_hv_nmos 5 1 0 $yF $sd [lrepeat 6 nbias] {nbias bottom}

    # inner nets
    riser -2.6 input fold1 psrc fold1 pcas1 fold1
    riser 2.6 input fold2 psrc fold2 pcas2 fold2
    riser -1.8 pcas1 mirror ncas1 mirror nmir mirror
    riser 1.8 pcas2 out ncas2 out
    riser -3.4 ncas1 sink1 nmir sink1
    riser 3.4 ncas2 sink2 nmir sink2
    riser -6.0 input tail tail tail
    riser 6.0 input tail tail tail

    # wells and ties
    set nwtop [expr {[dict get $geometry(psrc) top] + 2.2}]
    set nwbot [expr {[dict get $geometry(pcas1) bottom] - 1.2}]
    rect nwell -10.6 $nwbot 10.6 $nwtop
    set ties {}
    lappend ties n [expr {[dict get $geometry(psrc) top] + 1.25}]
    lappend ties n [expr {([dict get $geometry(psrc) bottom] + [dict get $geometry(pcas1) top]) / 2.0}]
    lappend ties p [expr {([dict get $geometry(ncas1) bottom] + [dict get $geometry(nmir) top] + 0.44) / 2.0}]
    lappend ties p [expr {([dict get $geometry(nmir) bottom] + [dict get $geometry(input) top] + 0.44) / 2.0}]
    lappend ties p [expr {([dict get $geometry(input) bottom] - 0.44 + [dict get $geometry(tail) top]) / 2.0}]
    lappend ties p [expr {[dict get $geometry(tail) bottom] - 1.2}]
    set ota(ties) $ties
    foreach {kind y} $ties {
        tie $kind -9.6 9.6 $y
        foreach xs {-9.5 9.5} {stack 1 3 $xs $y}
    }
    set n1 [lindex $ties 1]
    set n2 [lindex $ties 3]
    set p1 [lindex $ties 5]
    set p4 [lindex $ties end]
    foreach xs {-9.5 9.5} {
        set y [reach psrc vdd $xs]
        via 2 $xs $y
        wire m3 0.3 $xs $n2 $xs $n1
        foreach name {nmir tail} {
            set y [reach $name vss $xs]
            via 2 $xs $y
        }
        wire m3 0.3 $xs $p4 $xs $p1
    }

    # compensation cap below the tail, top plate on out
    place [mim_cell 13 13] 0 7.6
    set yo 15.4
    wire m3 0.3 1.8 $yo 1.8 [lindex $strap(ncas2,out) 2]
    stack 3 6 1.8 $yo
    rect m6 0.98 13.5 2.62 $yo
    via 4 -5.0 7.6
    wire m4 0.38 -9.5 7.6 -5.0 7.6
    via 3 -9.5 7.6
    foreach xs {-9.5 9.5} {wire m3 0.3 $xs 7.6 $xs $p4}
    set ota(out) [list 1.8 $yo]
}

# Switch block below the array. One slice for each code bit: its inverter, its static
# TG (one to e_k) and its off NMOS (e_k to vref); the two bus TGs on the left. PMOS row
# at yP in one nwell, NMOS row at yN, wells tied along the top and bottom.
proc switches {sx yN slices} {
    global geometry strap sw
    set yP [expr {$yN + 6.1}]
    set yone [expr {$yN + 2.6}]
    set ym [expr {$yN + 1.6}]
    set ylow [expr {$yN - 1.8}]
    set yref [expr {$yN - 2.5}]
    set yptap [expr {$yN - 3.2}]
    set yntap [expr {$yP - 0.095 + 3.7}]
    set x0 [expr {$sx + 5.6}]
    set xend [expr {$x0 + 7.2 * [llength $slices] / 4}]

    # bus TGs: a on the left stripe, one on the right
    set bus {}
    foreach {a en enb} $sw(bus) {
        set xb [expr {$sx + 2.6 * [llength $bus] / 3}]
        set xt [expr {$xb + 1.0}]
        tg_pair bus$xb $xt $yN $yP $a one $en $enb
        via1 [expr {$xt + 0.4}] $yone
        via1 [expr {$xt - 0.4}] $ym
        wire m2 0.38 [expr {$xt - 0.4}] $ym [expr {$xb - 0.1}] $ym
        port_at $a m2 [expr {$xb - 0.05}] $ym
        set yg [dict get $geometry(bus${xb}n) vbot]
        wire m2 0.38 $xt $yg $xt [expr {$yg - 0.8}]
        port_at $en m2 $xt [expr {$yg - 0.7}]
        set yg [dict get $geometry(bus${xb}p) vtop]
        port_at $enb m2 $xt [expr {$yg + 0.1}]
        lappend bus $a $en $enb
    }

    # code slices
    set k 0
    foreach {b gn gp goff} $slices {
        set x [expr {$x0 + 7.2 * $k}]
        set xbt [expr {$x + 0.3}]
        set xnt [expr {$x + 2.1}]
        set xet [expr {$x + 3.4}]
        set xs [expr {$x - 0.35}]
        set n n$k
        set e e$k

        # inverter
        device inv${k}n sg13_hv_nmos $sw(invn_w) $sw(inv_l) [expr {$x + 1.2}] $yN {vss n} {b} {b bottom} {vss 0.075 n none}
        device inv${k}p sg13_hv_pmos $sw(invp_w) $sw(inv_l) [expr {$x + 1.2}] $yP {vdd n} {b} {b top} {n none}
        set y1 [dict get $geometry(inv${k}n) y]
        set y2 [dict get $geometry(inv${k}p) y]
        wire m1 0.26 [expr {$x + 1.615}] $y1 [expr {$x + 1.615}] $y2

        # static TG and off switch
        tg_pair code$k [expr {$x + 3.0}] $yN $yP one $e $gn $gp
        device off$k sg13_hv_nmos $sw(off_w) $sw(off_l) [expr {$x + 4.6}] $yN [list $e vref] [list $goff] [list $goff bottom] [list $e none]
        set ye [dict get $geometry(code${k}n) y]
        wire m1 0.26 [expr {$x + 3.4}] $ye [expr {$x + 4.185}] $ye
        via1 [expr {$x + 2.6}] $yone

        # trunks: b and n on metal3, the gate pads on metal2 stubs
        set trunk [dict create b $xbt n $xnt]
        set ends [dict create b [list $ylow] n [list $ym]]
        via1 [expr {$x + 1.615}] $ym
        wire m2 0.38 [expr {$x + 1.615}] $ym $xnt $ym
        set y [dict get $geometry(inv${k}n) vbot]
        wire m2 0.38 $xbt $y [expr {$x + 1.2}] $y
        dict lappend ends b $y
        set y [dict get $geometry(inv${k}p) vtop]
        wire m2 0.38 $xbt $y [expr {$x + 1.2}] $y
        dict lappend ends b $y
        set y [dict get $geometry(code${k}p) vtop]
        wire m2 0.38 [dict get $trunk [lindex {b n} [expr {$gp ne "b"}]]] $y [expr {$x + 3.0}] $y
        dict lappend ends [expr {$gp eq "b" ? "b" : "n"}] $y
        set y [dict get $geometry(code${k}n) vbot]
        if {$gn eq "n"} {
            wire m2 0.38 $xnt $y [expr {$x + 3.0}] $y
            dict lappend ends n $y
        } else {
            set yb [expr {$yN - 1.15}]
            wire m2 0.38 [expr {$x + 3.0}] $y [expr {$x + 3.0}] $yb
            wire m2 0.38 $xbt $yb [expr {$x + 3.0}] $yb
            dict lappend ends b $yb
        }
        set y [dict get $geometry(off$k) vbot]
        wire m2 0.38 [expr {$x + 4.6}] $y [expr {$x + 4.6}] $ylow
        wire m2 0.38 [dict get $trunk $goff] $ylow [expr {$x + 4.6}] $ylow
        if {$goff eq "n"} {dict lappend ends n $ylow}
        foreach net {b n} {
            set ys [lsort -real [dict get $ends $net]]
            foreach y $ys {via 2 [dict get $trunk $net] $y}
            wire m3 0.3 [dict get $trunk $net] [lindex $ys 0] [dict get $trunk $net] [lindex $ys end]
        }
        port_at $b m3 $xbt [expr {$yN + 0.9}]

        # e up to the array, vref down to its bus
        stack 1 3 $xet $ye
        lappend sw(etrunks) $xet
        stack 1 3 [expr {$x + 5.015}] [dict get $geometry(off$k) y]
        wire m3 0.3 [expr {$x + 5.015}] [dict get $geometry(off$k) y] [expr {$x + 5.015}] $yref
        via 2 [expr {$x + 5.015}] $yref

        # supplies through metal3 beside the slice
        set y [expr {[dict get $geometry(inv${k}n) y] + 0.075}]
        rect m1 [expr {$x + 0.655}] [expr {$y - 0.15}] [expr {$x + 0.915}] [expr {$y + 0.15}]
        wire m2 0.38 [expr {$x + 0.785}] $y $xs $y
        via 2 $xs $y
        wire m3 0.3 $xs $y $xs $yptap
        stack 1 3 $xs $yptap
        set y [dict get $geometry(inv${k}p) y]
        wire m2 0.38 [expr {$x + 0.785}] $y $xs $y
        via 2 $xs $y
        wire m3 0.3 $xs $y $xs $yntap
        stack 1 3 $xs $yntap
        incr k
    }

    # one and vref buses, ties, nwell
    wire m2 0.38 [expr {$sx + 1.4}] $yone [expr {$xend - 7.2 + 2.6}] $yone
    wire m2 0.38 [expr {$sx - 0.5}] $yref [expr {$xend - 7.2 + 5.015}] $yref
    set sw(one) [list [expr {$sx + 1.8}] $yone]
    via 2 [expr {$sx + 1.8}] $yone
    tie p [expr {$sx - 0.5}] [expr {$xend - 0.5}] $yptap
    tie n [expr {$sx - 0.5}] [expr {$xend - 0.5}] $yntap
    rect nwell [expr {$sx - 1.3}] [expr {$yP - 0.095 - 2.8 - 1.0}] [expr {$xend + 0.3}] [expr {$yntap + 0.9}]
    set sw(yref) $yref
    set sw(yptap) $yptap
    set sw(yntap) $yntap
    set sw(yone) $yone
}

# The site map of the gamma array as cells/gen_arrays.tcl wrote it into bl_cbeta.sp: for
# each site "row,col", its top and bottom nets in bl_beta's names.
proc array_sites {} {
    global here
    set text [read [open [file join $here .. cells bl_cbeta.sp]]]
    regexp -line {^\.subckt bl_cbeta (.*)$} $text -> formal
    set text [read [open [file join $here .. cells bl_beta.sp]]]
    regexp -line {^Xarray (.*) bl_cbeta\s*$} $text -> actual
    foreach f $formal a $actual {set name($f) $a}
    set sites [dict create]
    foreach line [split [read [open [file join $here .. cells bl_cbeta.sp]]] \n] {
        if {[regexp {^XU_(\d+)_(\d+) (\S+) (\S+) cap_cmim} $line -> r c plus minus]} {
            dict set sites $r,$c [list $name($plus) $name($minus)]
        }
    }
    return $sites
}

# Gamma array and feedback cap: 18 x 18 units at a 3.6 um pitch, site (0,0) centred at
# ax ay. Each bottom plate drops onto a track of its row, one track for each net in the
# row, and the tracks meet trunks: g's on Metal2 on the left, the switch nets' on Metal1
# from below, under the gaps between columns. A vss Metal4 grid covers every gap between
# plates, so that x sees no bottom-plate wire but its own plates.
proc gamma_array {ax ay trunks} {
    global arr
    set pitch 3.6
    set sites [array_sites]
    set unit [mim_cell 1.8 1.8]
    set n 18
    for {set r 0} {$r < $n} {incr r} {
        for {set c 0} {$c < $n} {incr c} {
            place $unit [expr {$ax + $c * $pitch}] [expr {$ay + $r * $pitch}]
        }
    }
    proc cx {c} "expr {$ax + \$c * $pitch}"
    proc cy {r} "expr {$ay + \$r * $pitch}"

    # top plates: x on one TopMetal1 strip down each inner column, joined by a TopMetal2
    # spine over the gap between two rows; the dummies' on a ring. No TopMetal1 crosses a
    # gap between columns, where the bottom-plate tracks would see it.
    for {set c 1} {$c < $n - 1} {incr c} {
        rect m6 [expr {[cx $c] - 0.95}] [expr {[cy 1] - 1.14}] [expr {[cx $c] + 0.95}] [expr {[cy 16] + 1.14}]
    }
    foreach i {0 17} {
        rect m6 [expr {[cx 0] - 0.82}] [expr {[cy $i] - 0.82}] [expr {[cx 17] + 0.82}] [expr {[cy $i] + 0.82}]
        rect m6 [expr {[cx $i] - 0.82}] [expr {[cy 0] - 0.82}] [expr {[cx $i] + 0.82}] [expr {[cy 17] + 0.82}]
    }
    set yspine [expr {[cy $arr(xrow)] + $pitch / 2.0}]
    for {set c 1} {$c < $n - 1} {incr c} {via 6 [cx $c] $yspine}
    set arr(spine) [list [expr {[cx 16] + 1.0}] $yspine]

    # dummy bottom plates joined into a ring
    for {set i 0} {$i < $n - 1} {incr i} {
        foreach j {0 17} {
            rect m5 [expr {[cx $i] + 1.4}] [expr {[cy $j] - 0.5}] [expr {[cx $i] + 2.2}] [expr {[cy $j] + 0.5}]
            rect m5 [expr {[cx $j] - 0.5}] [expr {[cy $i] + 1.4}] [expr {[cx $j] + 0.5}] [expr {[cy $i] + 2.2}]
        }
    }

    # dummy ring to vss at the lower left corner: TopMetal1 and Metal5 out to one stack
    set xv [expr {[cx 0] - 3.2}]
    set yv [cy 0]
    rect m6 [expr {$xv - 0.82}] [expr {$yv - 0.82}] [cx 0] [expr {$yv + 0.82}]
    rect m5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [cx 0] [expr {$yv + 0.31}]
    via 5 $xv $yv
    via 4 $xv $yv
    set arr(vss) [list $xv $yv]

    # vss shields on Metal4 under every gap between plates, over the tracks and trunks,
    # joined under the dummy rows and tied to their plates
    for {set c 0} {$c < $n - 1} {incr c} {
        rect m4 [expr {[cx $c] + 1.4}] [cy 0] [expr {[cx $c] + 2.2}] [cy 17]
        rect m4 [cx 0] [expr {[cy $c] + 1.525}] [cx 17] [expr {[cy $c] + 2.075}]
    }
    foreach r {0 17} {
        rect m4 [expr {[cx 0] - 3.2}] [expr {[cy $r] - 0.5}] [cx 17] [expr {[cy $r] + 0.5}]
        for {set c 0} {$c < $n} {incr c 2} {cut 4 [cx $c] [cy $r]}
    }

    # bottom plates: g's track on Metal2, the others on Metal3 clear of it; each unit
    # goes up to its plate through one stack at its centre
    set offsets {-0.52 -0.11 0.30 0.71 1.12}
    set tops [dict create]
    set bottoms [dict create]
    for {set r 1} {$r < $n - 1} {incr r} {
        set nets {}
        for {set c 1} {$c < $n - 1} {incr c} {
            set net [lindex [dict get $sites $r,$c] 1]
            if {$net ni $nets && $net ne $arr(g)} {lappend nets $net}
        }
        if {[llength $nets] > [llength $offsets]} {error "row $r has more nets than tracks"}
        set tracks [list $arr(g) -1.125 m2]
        foreach net [lsort $nets] offset $offsets {
            if {$net ne ""} {lappend tracks $net $offset m3}
        }
        foreach {net offset layer} $tracks {
            set y [expr {[cy $r] + $offset}]
            set xt [dict get $trunks $net]
            set x1 [expr {min($xt - 0.1, [cx 1] - 1.2)}]
            set x2 [expr {max($xt + 0.1, [cx 16] + 1.2)}]
            wire $layer [expr {$layer eq "m2" ? 0.24 : 0.2}] $x1 $y $x2 $y
            for {set c 1} {$c < $n - 1} {incr c} {
                if {[lindex [dict get $sites $r,$c] 1] eq $net} {
                    if {$layer eq "m2"} {
                        cut 2 [cx $c] $y
                        rect m3 [expr {[cx $c] - 0.19}] [expr {$y - 0.19}] [expr {[cx $c] + 0.19}] [expr {$y + 0.19}]
                    }
                    cut 3 [cx $c] $y
                    rect m4 [expr {[cx $c] - 0.19}] [expr {$y - 0.19}] [expr {[cx $c] + 0.19}] [expr {$y + 0.19}]
                    cut 4 [cx $c] $y
                }
            }
            if {$layer eq "m3"} {
                cut 2 $xt $y
                rect m2 [expr {$xt - 0.19}] [expr {$y - 0.19}] [expr {$xt + 0.19}] [expr {$y + 0.19}]
                cut 1 $xt $y
            }
            if {![dict exists $bottoms $net]} {dict set bottoms $net $y}
            dict set tops $net $y
        }
    }
    set arr(tops) $tops
    set arr(bottoms) $bottoms
}

# transmission gate: NMOS at yN with its gate pad below, PMOS at yP with its pad above,
# a and b on metal1 lines joining their stripes
proc tg_pair {name x yN yP a b en enb} {
    global geometry sw
    device ${name}n sg13_hv_nmos $sw(tgn_w) $sw(tgn_l) $x $yN [list $a $b] [list $en] [list $en bottom] [list $a none $b none]
    device ${name}p sg13_hv_pmos $sw(tgp_w) $sw(tgp_l) $x $yP [list $a $b] [list $enb] [list $enb top] [list $a none $b none]
    set y1 [dict get $geometry(${name}n) y]
    set y2 [dict get $geometry(${name}p) y]
    wire m1 0.26 [expr {$x - 0.4}] $y1 [expr {$x - 0.4}] $y2
    wire m1 0.26 [expr {$x + 0.4}] $y1 [expr {$x + 0.4}] $y2
}

# Names and sizes from the schematic, so that the drawing follows it
proc read_schematic {} {
    global here sw
    set cells [file join $here .. cells]
    set text [read [open [file join $cells bl_beta.sp]]]
    foreach {_ a en enb} [regexp -all -inline -line {^Xbus\d+ (\S+) one (\S+) (\S+) vdd vss bl_tg} $text] {
        lappend sw(bus) $a $en $enb
    }
    set sw(slices) {}
    for {set k 0} {$k < 7} {incr k} {
        regexp -line "^Xinv$k (\\S+) (\\S+) vdd vss bl_inv" $text -> b n
        regexp -line "^Xon$k one e$k (\\S+) (\\S+) vdd vss bl_tg" $text -> en enb
        regexp -line "^XMoff$k e$k (\\S+) vref vss sg13_hv_nmos w=(\\S+)u l=(\\S+)u" $text -> goff sw(off_w) sw(off_l)
        set role [dict create $b b $n n]
        lappend sw(slices) $b [dict get $role $en] [dict get $role $enb] [dict get $role $goff]
    }
    regexp -line {^XMreset (\S+) (\S+) (\S+) vss sg13_hv_nmos w=(\S+)u l=(\S+)u} $text -> sw(reset_d) sw(reset_g) sw(reset_s) sw(reset_w) sw(reset_l)
    if {![regexp -line {^XMdummy (\S+) (\S+) (\S+) vss sg13_hv_nmos w=(\S+)u l=(\S+)u} $text -> sw(dummy_d) sw(dummy_g) sw(dummy_s) sw(dummy_w) sw(dummy_l)]} {
        error "no XMdummy in bl_beta.sp"
    }
    set text [read [open [file join $cells bl_tg.sp]]]
    regexp -line {^xn a en b vss sg13_hv_nmos w=(\S+)u l=(\S+)u} $text -> sw(tgn_w) sw(tgn_l)
    regexp -line {^xp a enb b vdd sg13_hv_pmos w=(\S+)u l=(\S+)u} $text -> sw(tgp_w) sw(tgp_l)
    set text [read [open [file join $cells bl_inv.sp]]]
    regexp -line {^XMp y a vdd vdd sg13_hv_pmos w=(\S+)u l=(\S+)u} $text -> sw(invp_w) sw(inv_l)
    regexp -line {^XMn y a vss vss sg13_hv_nmos w=(\S+)u l=\S+u} $text -> sw(invn_w)
}

proc stage {} {
    global geometry strap sw arr ota
    read_schematic
    ota

    # switch block below the array, the array, and their trunks
    set sx 23.5
    set yN -14.0
    switches $sx $yN $sw(slices)
    set trunks [dict create g 21.0 one [lindex $sw(one) 0]]
    foreach x $sw(etrunks) k {0 1 2 3 4 5 6} {dict set trunks e$k $x}
    set arr(xrow) 6
    set arr(g) g
    gamma_array 23.5 1.5 $trunks
    set yswitch [dict get $geometry(code0n) y]
    dict for {net x} $trunks {
        if {$net eq "g"} continue
        set y0 [expr {$net eq "one" ? $sw(yone) : $yswitch}]
        wire m3 0.3 $x $y0 $x -1.0
        stack 1 3 $x -1.0
        wire m1 0.3 $x -1.0 $x [dict get $arr(tops) $net]
    }
    set xg [dict get $trunks g]
    wire m2 0.3 $xg [dict get $arr(bottoms) g] $xg [dict get $arr(tops) g]

    # g: OTA output to the trunk
    lassign $ota(out) xo yo
    wire m4 0.38 $xo $yo $xg $yo
    via 3 $xg $yo
    via 2 $xg $yo

    # x: along the TopMetal2 spine, then down beside the array to the inverting input's bar
    lassign $arr(spine) xe ye
    set xs 17.0
    rect m7 [expr {$xs - 1.0}] [expr {$ye - 1.0}] $xe [expr {$ye + 1.0}]
    via 6 $xs $ye
    via 5 $xs $ye
    via 4 $xs $ye
    via 3 $xs $ye
    via 2 $xs $ye
    set yx [reach input inn $xs]

    # reset switch from g to x. The bar of x crosses both stripes, so g's via sits above it.
    set cell [mos_cell sg13_hv_nmos $sw(reset_w) $sw(reset_l) 1 top]
    set xr 13.5
    set yr [expr {$yx + 0.6}]
    place $cell $xr $yr
    set gr [mos_geometry $sw(reset_w) $sw(reset_l) 1 $xr $yr top]
    set stripe [expr {$sw(reset_l) / 2.0 + 0.19}]
    via1 [expr {$xr - $stripe}] $yx
    set yg [expr {[dict get $gr y] + 1.1}]
    via1 [expr {$xr + $stripe}] $yg
    wire m2 0.38 [expr {$xr + $stripe}] $yg $xg $yg
    via1 $xr [dict get $gr vtop]
    port_at $sw(reset_g) m2 $xr [expr {[dict get $gr vtop] + 0.1}]

    # Dummy on x left of the reset, its diffusion 0.37 um from the reset's so that their
    # thick-oxide boxes merge. The bar of x crosses both stripes; the gate pad sits below
    # the lower guard, under the cover.
    if {$sw(dummy_d) ne $sw(reset_s) || $sw(dummy_s) ne $sw(reset_s)} {
        error "XMdummy's drain and source are not the reset's $sw(reset_s)"
    }
    set xd [expr {$xr - ($sw(reset_l) + $sw(dummy_l)) / 2.0 - 1.05}]
    # gate pad's landing 0.21 um under the lower guard
    set vd [expr {$yx - 1.35}]
    set yd [expr {$vd - 0.095 + $sw(dummy_w) / 2.0 + 0.29}]
    place [mos_cell sg13_hv_nmos $sw(dummy_w) $sw(dummy_l) 1 bottom] $xd $yd
    set gd [mos_geometry $sw(dummy_w) $sw(dummy_l) 1 $xd $yd bottom]
    if {[dict get $gd top] < $yx + 0.22} {error "XMdummy is too narrow for the bar of x"}
    foreach xv [lrange [dict get $gd stripes] 0 1] {via1 $xv $yx}
    via1 $xd $vd

    # its gate line from the bus gate's pad on that net: up past the vdd line, left under
    # the array, and up the channel to the pad
    set pad [array names strap bus*p,$sw(dummy_g)]
    if {[llength $pad] != 1} {error "XMdummy's gate $sw(dummy_g) is not one bus gate"}
    lassign $strap($pad) xp - yp
    set ylane [expr {$sw(yntap) + 1.8}]
    wire m2 0.38 $xp $yp $xp $ylane
    wire m2 0.38 $xp $ylane $xd $ylane
    wire m2 0.38 $xd $ylane $xd $vd

    # x shield: metal3 cover and metal2 guards, a metal4 ring round the stack, a metal5
    # plate under the TopMetal2 bridge, all on vss
    set rail [lindex $ota(ties) 9]
    rect m3 9.35 [expr {min($yx - 1.0, $rail - 0.19)}] [expr {$xs - 0.5}] [expr {$yx + 1.0}]
    foreach dy {-0.8 0.8} {
        wire m2 0.3 9.9 [expr {$yx + $dy}] [expr {$xs - 0.7}] [expr {$yx + $dy}]
        foreach xv [list 10.2 [expr {$xs - 1.0}]] {via 2 $xv [expr {$yx + $dy}]}
    }
    set ring 0.8
    rect m4 [expr {$xs - $ring - 0.3}] [expr {$ye - $ring - 0.3}] [expr {$xs + $ring + 0.3}] [expr {$ye - $ring}]
    rect m4 [expr {$xs - $ring - 0.3}] [expr {$ye + $ring}] [expr {$xs + $ring + 0.3}] [expr {$ye + $ring + 0.3}]
    rect m4 [expr {$xs - $ring - 0.3}] [expr {$ye - $ring - 0.3}] [expr {$xs - $ring}] [expr {$ye + $ring + 0.3}]
    rect m4 [expr {$xs + $ring}] [expr {$ye - $ring - 0.3}] [expr {$xs + $ring + 0.3}] [expr {$ye + $ring + 0.3}]
    cut 3 [expr {$xs - $ring - 0.15}] $ye
    rect m5 [expr {$xs + 1.3}] [expr {$ye - 1.2}] 21.7 [expr {$ye + 1.2}]
    rect m4 [expr {$xs + $ring}] [expr {$ye - 0.15}] [expr {$xs + 1.8}] [expr {$ye + 0.15}]
    cut 4 [expr {$xs + 1.6}] $ye

    # supplies and vref
    lassign $arr(vss) xv yv
    wire m4 0.38 9.5 $yv $xv $yv
    via 3 9.5 $yv
    wire m3 0.3 9.5 7.6 9.5 $sw(yptap)
    via 2 9.5 $sw(yptap)
    wire m2 0.38 9.5 $sw(yptap) [expr {$sx - 0.4}] $sw(yptap)
    via 1 [expr {$sx - 0.4}] $sw(yptap)
    set n1 [lindex $ota(ties) 1]
    wire m2 0.38 -13.0 $n1 -9.5 $n1
    via 2 -13.0 $n1
    wire m3 0.3 -13.0 $n1 -13.0 $sw(yntap)
    via 2 -13.0 $sw(yntap)
    wire m2 0.38 -13.0 $sw(yntap) [expr {$sx - 0.4}] $sw(yntap)
    via 1 [expr {$sx - 0.4}] $sw(yntap)
    set y [reach input inp -12.0]
    via 2 -12.0 $y
    wire m3 0.3 -12.0 $y -12.0 $sw(yref)
    via 2 -12.0 $sw(yref)
    wire m2 0.38 -12.0 $sw(yref) $sx $sw(yref)

    # ports
    foreach {net name} {pbias psrc pcas pcas1 ncas ncas1 nbias tail} {
        set y [reach $name $net -11.5]
        port_at $net m2 -11.3 $y
    }
    port_at vref m3 -12.0 10.0
    port_at vdd m3 -13.0 20.0
    port_at vss m3 9.5 -5.0
    port_at g m2 $xg 40.0
}

# the whole stage as one cell, written as GDS beside its cells' .mag files
if {[catch {
    load bl_beta -silent
    stage
    select top cell
    save bl_beta
    gds write bl_beta.gds
} problem]} {
    puts stderr "bl_beta.tcl: $problem"
    exit 1
}
quit -noprompt
