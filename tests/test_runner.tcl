# The deck check of the whole-core benches: every .subckt once, bl_beta the extraction.

proc deck_case {name netlist_body {core_extra {}}} {
    set dir [scratch deck_$name]
    ::cases::write $dir/netlist.spice "* cells\n$netlist_body"
    ::cases::write $dir/core.sp "* core\n.include stage_d.sp\n$core_extra.subckt benlat_core a b\nXD a b bl_delay\n.ends benlat_core\n"
    ::cases::write $dir/stage_d.sp ".subckt bl_delay a b\nR1 a b 1k\n.ends bl_delay\n"
    ::cases::write $dir/deck.sp "* deck\n.lib /nokit/models.lib mos_tt\n.include \"$dir/netlist.spice\"\n.include core.sp\n.end\n"
    return $dir
}

set flat_beta ".subckt bl_beta v q g vdd vss\nX0 g p2r x vss sg13_hv_nmos w=4u l=0.45u\nC0 x vss 1.2f\n.ends bl_beta\n.subckt bl_ota inp inn out\nR1 inp out 1k\n.ends bl_ota\n"
set schematic_beta ".subckt bl_beta v q g vdd vss\nXota vref x g nbias pbias ncas pcas vdd vss bl_ota\n.ends bl_beta\n"

test deck_extracted_beta_passes {
    set dir [deck_case good $::flat_beta]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 0} "problems: $problems"
    set found [::runner::deck_subckts $dir/deck.sp]
    check {[lsort [dict keys $found]] eq {benlat_core bl_beta bl_delay bl_ota}} "found [dict keys $found]"
}

# A kit cell that the netlist brings twice, word for word, is one definition; a second
# definition that differs in one device is two.
test deck_repeated_kit_cell_passes {
    set inv ".subckt sg13g2_inv_1 Y A VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
    set dir [deck_case kit_twice "$::flat_beta$inv$inv"]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 0} "problems: $problems"
    set other [string map {w=0.74u w=0.84u} $inv]
    set dir [deck_case kit_differs "$::flat_beta$inv$other"]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 1 && [string match "*sg13g2_inv_1 is defined 2 times*" [lindex $problems 0]]} "problems: $problems"
}

test deck_second_beta_fails {
    set dir [deck_case twice $::flat_beta ".include beta_schematic.sp\n"]
    ::cases::write $dir/beta_schematic.sp $::schematic_beta
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 1 && [string match "*bl_beta is defined 2 times*" [lindex $problems 0]]} "problems: $problems"
}

test deck_schematic_beta_fails {
    set dir [deck_case schematic $::schematic_beta]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 1 && [string match "*instantiates bl_ota*" [lindex $problems 0]]} "problems: $problems"
}

test deck_beta_from_elsewhere_fails {
    set dir [deck_case elsewhere {} ".include beta_flat.sp\n"]
    ::cases::write $dir/beta_flat.sp $::flat_beta
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {[llength $problems] == 1 && [string match "*not from the netlist*" [lindex $problems 0]]} "problems: $problems"
}

test deck_without_beta_fails {
    set dir [deck_case none ".subckt bl_ota a b\n.ends bl_ota\n"]
    set problems [::runner::deck_problems $dir/deck.sp $dir/netlist.spice]
    check {$problems eq {{no .subckt bl_beta}}} "problems: $problems"
}

test deck_missing_include_fails {
    set dir [deck_case missing $::flat_beta ".include gone.sp\n"]
    check_error {::runner::deck_problems $dir/deck.sp $dir/netlist.spice} {} {can't be read}
    ::cases::write $dir/cut.sp ".subckt bl_beta a b\nR1 a b 1k\n"
    check_error {::runner::deck_subckts $dir/cut.sp} {} {has no .ends}
}

# The decks that the whole-core benches write, with the project's own core files: each
# .subckt once, and bl_beta the extraction that the netlist brings.
test project_decks_define_each_subckt_once {
    global root
    set dir [scratch project_decks]
    ::cases::write $dir/header.spice "* header\n"
    ::cases::write $dir/cells.spice "* cells\n$::flat_beta"
    set decks {}
    foreach run $::lattice::runs {
        lassign $run beta alpha N
        lappend decks [::lattice::deck $beta $alpha $N $dir/header.spice $dir/cells.spice $root tt]
    }
    source [file join $root benches topcode.tcl]
    foreach run [concat $::topcode::runs $::topcode::codes] {
        lassign $run beta alpha amp
        lappend decks [::topcode::deck $beta $alpha $amp $dir/header.spice $dir/cells.spice $root tt]
    }
    foreach {text index} [concat {*}[lmap deck $decks {list $deck 0}]] {
        set path $dir/deck.sp
        ::cases::write $path $text
        set problems [::runner::deck_problems $path $dir/cells.spice]
        check {[llength $problems] == 0} "problems: $problems"
        set found [::runner::deck_subckts $path]
        foreach name {benlat_core bl_delay bl_neg bl_integ bl_sum bl_alpha bl_bpout bl_nout} {
            check {[dict exists $found $name]} "the deck reaches no .subckt $name"
        }
    }
}

# The slots follow the cores, not OMP_NUM_THREADS, which signoff sets to 1 for its benches.
test slots_ignore_omp_threads {
    with_env {BENLAT_SLOTS {} OMP_NUM_THREADS {}} {::runner::slot_count} plain options
    with_env {BENLAT_SLOTS {} OMP_NUM_THREADS 1} {::runner::slot_count} one options
    check {[string is integer -strict $plain] && $plain > 0} "slots: $plain"
    check {$one == $plain} "slots with OMP_NUM_THREADS=1: $one, without: $plain"
    with_env {BENLAT_SLOTS 3 OMP_NUM_THREADS 1} {::runner::slot_count} three options
    check {$three == 3} "BENLAT_SLOTS 3 gave $three"
}
