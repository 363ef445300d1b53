# Types the flow's routed netlist of bl_coef as one SPICE subcircuit of the kit's cells.
#   tclsh flow/gates.tcl NETLIST.v OUT.sp [CELLS.spice]
# NETLIST.v is the flow's 6_final.v (routed, without fill or other physical-only cells);
# CELLS.spice, for the cells' pin order, defaults to the kit's sg13g2_stdcell.spice under
# PDK_ROOT. The output instances those cells by name and includes nothing: the bench that
# uses it includes the kit's cell SPICE itself. Exits non-zero on anything it can't map.

namespace eval ::gates {
    # the subcircuit's ports, in this order
    variable ports {rst_n ld bin6 bin5 bin4 bin3 bin2 bin1 bin0 ain3 ain2 ain1 ain0 p1 p2
        b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 clr vddd vss}
    variable supplies {VDD vddd VSS vss}
}

proc ::gates::fail {message} {
    return -code error -errorcode GATES "gates: $message"
}

# Pin lists of the cells: dict cell -> list of pins, in .subckt order.
proc ::gates::read_cells {path} {
    if {![file readable $path]} { fail "no cell SPICE at $path" }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    # join continuation lines
    regsub -all {\n\+} $text { } text
    set cells {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set pins [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $pins] {=}]
            dict set cells $name $pins
        }
    }
    if {![dict size $cells]} { fail "no .subckt in $path" }
    return $cells
}

# A Verilog name as a SPICE node or instance name: bus bits lose their brackets
# (b[6] -> b6 for ports, net[3] -> net_3 inside), escaped names their backslash.
proc ::gates::node {name portbits} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} { set name [string range $name 1 end] }
    if {[dict exists $portbits $name]} { return [dict get $portbits $name] }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# Parses the structural netlist: dict with module, portbits (Verilog bit -> port name),
# instances (list of {cell name {pin net ...}}).
proc ::gates::read_netlist {path} {
    if {![file readable $path]} { fail "no netlist at $path" }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    # escaped identifiers end at white space: give them a plain terminator
    set module {}
    set portbits {}
    set instances {}
    foreach statement [split $text \;] {
        set s [string trim [regsub -all {\s+} $statement { }]]
        if {$s eq {} || $s eq "endmodule"} continue
        if {[regexp {^module (\S+?) ?\(} $s -> module]} continue
        if {[regexp {^(input|output|inout) (?:\[(\d+):(\d+)\] )?(\S+)$} $s -> dir hi lo name]} {
            if {$hi eq {}} {
                dict set portbits $name $name
            } else {
                for {set i [expr {min($hi, $lo)}]} {$i <= max($hi, $lo)} {incr i} {
                    dict set portbits "$name\[$i\]" "$name$i"
                }
            }
            continue
        }
        if {[regexp {^wire } $s]} continue
        if {[regexp {^assign } $s]} { fail "assign statement not mapped: $s" }
        if {[regexp {^(\S+) (\\\S+|\S+) ?\((.*)\)$} $s -> cell inst body]} {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
                lappend pins $pin $net
            }
            lappend instances [list $cell $inst $pins]
            continue
        }
        fail "statement not understood: [string range $s 0 80]"
    }
    if {$module eq {}} { fail "no module in $path" }
    return [dict create module $module portbits $portbits instances $instances]
}

# The subcircuit's text.
proc ::gates::spice {netlist cells source} {
    variable ports
    variable supplies
    set portbits [dict get $netlist portbits]
    set have [lsort [concat [dict values $portbits] vddd vss]]
    if {$have ne [lsort $ports]} { fail "netlist ports {$have} are not {[lsort $ports]}" }
    set lines {}
    set used {}
    set count 0
    set dropped 0
    foreach instance [dict get $netlist instances] {
        lassign $instance cell inst pins
        if {![dict exists $cells $cell]} { fail "cell $cell of $inst is not in the cell SPICE" }
        set order [dict get $cells $cell]
        if {[llength [lsearch -all -inline -not -regexp $order {^(VDD|VSS)$}]] == 0} {
            # fill, decap: physical only
            incr dropped
            continue
        }
        set name [node $inst {}]
        if {[dict exists $used $name]} { fail "two instances named $name" }
        dict set used $name 1
        foreach pin [dict keys $pins] {
            if {$pin ni $order} { fail "pin $pin of $inst is not a pin of $cell" }
        }
        set nodes {}
        foreach pin $order {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
            } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne {}} {
                lappend nodes [node [dict get $pins $pin] $portbits]
            } else {
                lappend nodes "nc_${name}_$pin"
            }
        }
        lappend lines "X$name [join $nodes { }] $cell"
        incr count
    }
    if {!$count} { fail "no cells in the netlist" }
    set head [list \
        "* bl_coef gate netlist, generated by flow/gates.tcl from $source; do not edit" \
        "* $count cells of the kit's sg13g2_stdcell; signoff's netlist brings their SPICE" \
        "* (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice under PDK_ROOT)" \
        "* supplies: vddd (1.2 V cells), vss" \
        ".subckt bl_coef [join $ports { }]"]
    return [join [concat $head $lines [list ".ends bl_coef"]] \n]\n
}

proc ::gates::main {argv} {
    global env
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        fail "usage: tclsh flow/gates.tcl NETLIST.v OUT.sp \[CELLS.spice\]"
    }
    lassign $argv netlist_path out cell_path
    if {$cell_path eq {}} {
        if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
        set cell_path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    }
    set netlist [read_netlist $netlist_path]
    if {[dict get $netlist module] ne "bl_coef"} { fail "module [dict get $netlist module], not bl_coef" }
    set text [spice $netlist [read_cells $cell_path] "the flow's [file tail $netlist_path]"]
    set chan [open $out w]
    puts -nonewline $chan $text
    close $chan
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::gates::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
