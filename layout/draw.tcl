# Drawing helpers for Magic on IHP SG13G2: boxes, wires and vias in um, and the kit's
# MOS and MIM generators placed as subcells.

units internal
snap internal

# um to Magic's internal units of 5 nm
proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# horizontal or vertical wire of width w, ends extended by half the width
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "wire $layer ($x1 $y1) ($x2 $y2) is not straight"
    }
}

# Via n joins metal n and n + 1 (via5 is TopVia1, via6 TopVia2). For each: the box that
# Magic draws (the cut and its border), and the pads on the metals below and above.
set metals {m1 m2 m3 m4 m5 m6 m7}
array set via_sizes {
    1 {0.2 0.38 0.38} 2 {0.2 0.38 0.38} 3 {0.2 0.38 0.38} 4 {0.2 0.38 0.38}
    5 {0.62 0.62 1.64} 6 {1.9 1.9 2.0}
}

# one via at x y with a landing pad on each metal
proc via {n x y} {
    global metals via_sizes
    lassign $via_sizes($n) c pl pu
    set c [expr {$c / 2.0}]
    set pl [expr {$pl / 2.0}]
    set pu [expr {$pu / 2.0}]
    rect [lindex $metals [expr {$n - 1}]] [expr {$x - $pl}] [expr {$y - $pl}] [expr {$x + $pl}] [expr {$y + $pl}]
    rect [lindex $metals $n] [expr {$x - $pu}] [expr {$y - $pu}] [expr {$x + $pu}] [expr {$y + $pu}]
    rect via$n [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# a bare via cut, for a via inside wires that enclose it
proc cut {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a stack of vias from metal a up to metal b at x y
proc stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} {via $n $x $y}
}

# a bare via1 cut on a metal1 stripe, with its metal2 landing
proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# a net label on a layer at a point
proc label_at {text layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $text c $layer
}

# port label on a metal, in the top cell
proc port_at {text layer x y} {
    label_at $text $layer $x $y
    select area label
    port make
    select clear
}

# MOS from the kit's generator, as its own cell, with no vias, so that straps can pick its
# fingers apart. sides: the gate contacts drawn (top, bottom or both). The generator's gate
# pads are grown outward to the metal1 minimum area.
proc mos_cell {type w l nf sides} {
    set name [string map {. p} "bl_beta_[string range $type 5 end]_${w}_${l}_${nf}_[string index $sides 0]"]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set top [cellname list self]
    load $name -silent
    box values 0 0 0 0
    set topc [expr {$sides ne "bottom"}]
    set botc [expr {$sides ne "top"}]
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $nf topc $topc botc $botc \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]]
    sg13g2::${type}_draw $params
    set g [mos_geometry $w $l $nf 0 0 $sides]
    set h [expr {$l / 2.0 - 0.02}]
    foreach x [dict get $g fingers] {
        if {$topc} {
            rect m1 [expr {$x - $h}] [expr {[dict get $g gtop] - 0.08}] [expr {$x + $h}] [expr {[dict get $g gtop] + 0.22}]
        }
        if {$botc} {
            rect m1 [expr {$x - $h}] [expr {[dict get $g gbot] - 0.22}] [expr {$x + $h}] [expr {[dict get $g gbot] + 0.08}]
        }
    }
    save $name
    load $top -silent
    return $name
}

# MIM unit from the kit's generator
proc mim_cell {w l} {
    set name [string map {. p} "bl_beta_mim_${w}_$l"]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set top [cellname list self]
    load $name -silent
    box values 0 0 0 0
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
    sg13g2::cap_cmim_draw $params
    save $name
    load $top -silent
    return $name
}

# a cell with its origin at x y
proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0 parent [u $x] [u $y]
}

# Geometry of a MOS cell placed at x y: stripe and finger centres, diffusion edges and the
# via positions on its gate pads. The generator centres the cell's box, so a device with
# gate contacts on one side only sits 0.095 um off its origin.
proc mos_geometry {w l nf x y sides} {
    set pitch [expr {$l + 0.38}]
    set y [expr {$y + ($sides eq "top" ? -0.095 : ($sides eq "bottom" ? 0.095 : 0.0))}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    return [dict create stripes $stripes fingers $fingers y $y \
        bottom [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}] \
        gtop [expr {$y + $w / 2.0 + 0.22}] gbot [expr {$y - $w / 2.0 - 0.22}] \
        vtop [expr {$y + $w / 2.0 + 0.29}] vbot [expr {$y - $w / 2.0 - 0.29}]]
}

# A MOS with its terminals on metal2. sd: the net of each stripe, left to right; gates:
# the net of each finger; sides: the pad side of each gate net (top or bottom). A net on
# several stripes gets a horizontal strap across the diffusion, and a gate net a bar over
# its pads. Each strap goes in the global array strap(name,net) as {x1 x2 y}. vias: for a
# single finger, the height of a net's via above the centre, or none. order: the straps
# from the bottom up, if not in the order of the stripes.
proc device {name type w l x y sd gates sidemap {vias {}} {order {}}} {
    global strap geometry
    set nf [llength $gates]
    set used [lsort -unique [dict values $sidemap]]
    set sides [expr {[llength $used] == 2 ? "both" : [lindex $used 0]}]
    set cell [mos_cell $type $w $l $nf $sides]
    place $cell $x $y
    set g [mos_geometry $w $l $nf $x $y $sides]
    set geometry($name) $g
    set stripes [dict get $g stripes]
    set nets $order
    foreach net $sd {if {$net ni $nets} {lappend nets $net}}
    set k [llength $nets]
    set j 0
    foreach net $nets {
        if {$nf == 1} {
            set offset [expr {[dict exists $vias $net] ? [dict get $vias $net] : 0.0}]
            set xs [lindex $stripes [lsearch $sd $net]]
            if {$offset eq "none"} {
                set strap($name,$net) [list $xs $xs [dict get $g y]]
                incr j
                continue
            }
            set ys [expr {[dict get $g y] + $offset}]
        } else {
            set ys [expr {[dict get $g bottom] + 0.35 + $j * ($w - 0.7) / ($k - 1)}]
        }
        set xs {}
        foreach s $stripes n $sd {if {$n eq $net} {lappend xs $s}}
        foreach xv $xs {via1 $xv $ys}
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$x2 > $x1} {wire m2 0.38 $x1 $ys $x2 $ys}
        set strap($name,$net) [list $x1 $x2 $ys]
        incr j
    }
    foreach net [dict keys $sidemap] {
        set side [dict get $sidemap $net]
        set yg [dict get $g [expr {$side eq "top" ? "vtop" : "vbot"}]]
        set xs {}
        foreach f [dict get $g fingers] n $gates {if {$n eq $net} {lappend xs $f}}
        foreach xv $xs {via1 $xv $yg}
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$x2 > $x1} {wire m2 0.38 $x1 $yg $x2 $yg}
        set strap($name,$net) [list $x1 $x2 $yg]
    }
}

# the metal2 strap of a device terminal, extended to x if need be; returns its y
proc reach {name net x} {
    global strap
    lassign $strap($name,$net) x1 x2 y
    if {$x < $x1 || $x > $x2} {
        wire m2 0.38 [expr {min($x, $x1)}] $y [expr {max($x, $x2)}] $y
        set strap($name,$net) [list [expr {min($x, $x1)}] [expr {max($x, $x2)}] $y]
    }
    return $y
}

# a vertical metal3 line at x through the straps listed as name net name net ...
proc riser {x args} {
    set ys {}
    foreach {name net} $args {
        set y [reach $name $net $x]
        via 2 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    wire m3 0.3 $x [lindex $ys 0] $x [lindex $ys end]
}

# substrate or well tie: a contact strip x1..x2 at height y, diffusion around it and a
# metal1 rail of width rw over it. kind: p (substrate, hv P+) or n (nwell, hv N+)
proc tie {kind x1 x2 y {rw 0.4}} {
    set contact [expr {$kind eq "p" ? "hvpsc" : "hvnsc"}]
    set diff [expr {$kind eq "p" ? "hvpsd" : "hvnsd"}]
    rect $diff [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - $rw / 2.0}] [expr {$x2 + 0.05}] [expr {$y + $rw / 2.0}]
}
