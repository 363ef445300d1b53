Beta stage layout
=================

The beta stage (``bl_beta``) is drawn by one Magic script, ``layout/bl_beta.tcl``, from the
kit's MOS and MIM generators (the ``sg13g2::`` procedures) and plain boxes and vias. The
helpers it uses are in ``layout/draw.tcl``. ``make layout`` runs it in ``build/layout`` and
writes ``bl_beta.gds`` there, with one ``.mag`` file for each generated device. The script
takes its names and switch sizes from ``cells/bl_beta.sp``, ``bl_tg.sp`` and ``bl_inv.sp``,
and the array's site map from ``cells/bl_cbeta.sp``, so the drawing follows the schematic.
Every subcell is called ``bl_beta_*``, apart from the schematic's cell names.

.. image:: plots/bl_beta_layout.png

The picture is made by ``$PYTHON_EXE doc/plots/layout.py`` from the GDS.

Floorplan
---------

The cell is 99.4 um wide and 81.8 um tall. The OTA takes a column on the left with its
0.25 pF compensation cap below it. The gamma array and its feedback cap fill a 64.2 um
square on the right, and the switch block lies under the array. Between the OTA and the
array a channel holds the reset switch, the g trunk and the descent of the summing node x.

The OTA has six rows, from the top: the PMOS sources, the PMOS cascodes, the NMOS
cascodes, the mirror, the input pair and the tail. Each device keeps the schematic's
finger count and finger width. Pairs that share a source are interleaved ABBA on one
diffusion, so both halves have the same centroid:

.. list-table::
   :header-rows: 1

   * - pair
     - fingers
     - order
   * - input pair (xmin1, xmin2)
     - 16 of 6 um, l = 0.7 um
     - ABBA four times on shared tail stripes
   * - PMOS sources (xmpsrc1, xmpsrc2)
     - 8 of 6 um, l = 1 um
     - ABBA twice on shared vdd stripes
   * - mirror (xmnmir1, xmnmir2)
     - 4 of 3 um, l = 1 um
     - ABBA on shared vss stripes
   * - cascodes
     - 4 of 4 um and 2 of 4 um
     - side by side (no shared terminal)

Within a device each source or drain net has one Metal2 strap across the diffusion and
each gate net one Metal2 bar over its pads. Metal3 risers join the straps of different
rows. In the input pair the tail strap lies next to the bar of x and the fold straps away
from it.

The switch block has one slice for each code bit: its inverter, its static transmission
gate (``one`` to ``e_k``) and its off switch (``e_k`` to vref), with the PMOS row in one
nwell over the NMOS row. The two bus transmission gates sit at its left end. Each slice's
``e_k`` goes up on a trunk into the array.

Array
-----

The array is 18 by 18 units of 1.8 um cap_cmim at a 3.6 um pitch (3.0 um Metal5 plates,
0.6 um apart). The 16 by 16 inner sites follow the map that ``cells/gen_arrays.tcl`` prints
at the top of ``bl_cbeta.sp``: the feedback cap takes one colour of a checkerboard (128
units), and the gamma groups share the other. The gamma sites come in pairs mirrored
through the centre of the array, and each group takes whole pairs, dealt from the centre
outwards with the largest group first. Every group of two or more units therefore has its
centroid at the centre. Group 0 and the always-on unit take the two sites of one pair. A
ring of 68 dummies, both plates on vss, surrounds the inner sites.

Every inner unit is wired the same way. Its top plate (x) is under a 1.9 um TopMetal1 strip
that runs down its column, and the 16 strips are joined by a TopMetal2 spine over the gap
between rows 6 and 7. No TopMetal1 crosses a gap between columns. Its bottom plate drops
through one via stack at its centre onto a track of its row, one track for each net in the
row: g on Metal2, the code groups and ``one`` on Metal3. The g tracks meet a Metal2 trunk
left of the array, and the others meet Metal1 trunks that come up from the switch block
under the gaps between columns.

Shielding
---------

The summing node x must see no bottom-plate wire other than its own plates. A vss Metal4
grid covers every gap between plates, over all tracks and trunks, and is tied to the
dummy plates. Outside the array x runs on the TopMetal2 spine over a vss Metal5 plate,
comes down a via stack inside a vss Metal4 ring, and reaches the reset switch and the
input pair on a Metal2 bar that lies under a vss Metal3 cover between two vss Metal2
guards.

The dummy switch (``XMdummy``, half the reset's width, drain and source both on x) sits on
the same bar 0.37 um left of the reset, under the cover, with its gate pad below the lower
guard. It is there for the reset's channel charge: when the reset opens it leaves that
charge on x (about 11 mV at g at tt, ``doc/design.rst``, Offset storage), and the dummy,
whose gate p2b rises after the reset has opened, takes it back. Its gate line p2b comes on
Metal2 from the pad of the bus transmission gate on p2 and p2b in the switch block, along
under the array's lower edge and up the channel, and meets x only at the dummy's own gate.
The script reads the dummy's gate net, width and length from ``cells/bl_beta.sp``.

With the grid in place the extraction gives nearly the same coupling from x to each
group's bottom plates for each unit (extracted netlist of ``signoff run
signoff/bl_beta.toml --only drc,lvs,pex`` at commit c910809):

.. list-table::
   :header-rows: 1

   * - bottom net
     - units
     - x coupling, fF
     - per unit, fF
   * - g (feedback cap)
     - 128
     - 38.98
     - 0.305
   * - e6
     - 64
     - 18.99
     - 0.297
   * - e5
     - 32
     - 9.68
     - 0.302
   * - e4
     - 16
     - 4.97
     - 0.311
   * - e3
     - 8
     - 2.51
     - 0.314
   * - e2
     - 4
     - 1.26
     - 0.315
   * - e1
     - 2
     - 0.64
     - 0.320
   * - e0
     - 1
     - 0.33
     - 0.330
   * - one
     - 1
     - 0.31
     - 0.310

The unit is about 5.15 fF, so the largest difference from the feedback cap's units (group
0) is a ratio error of 0.5% on a weight of 1/128, and the always-on unit's, which alone sets
code +63, is 0.1%. An earlier draft had a TopMetal1 mesh over the gaps and left the
tracks open to it. Its extraction (signoff on a copy of the project) gave 0.71 fF for the
always-on unit against 0.42 fF for each of the feedback cap's, a 5% error in gamma at
code +63, which would have moved that code's centre by about 2.5%.

Ties
----

Substrate ties are Metal1 rails over P+ strips across the OTA between the NMOS rows
(three) and below the tail, and along the bottom of the switch block. The nwells have N+
rails above the PMOS sources, between the PMOS rows and along the top of the switch block.
The project's own check of LU.b and the wide-metal spacing rules
(``$PYTHON_EXE layout/rules/check_rules.py build/layout/bl_beta.gds --top bl_beta`` at
commit c910809) prints ``lu_b_violations = 0`` and ``metal_space_violations = 0``.

Figures
-------

From ``signoff run signoff/bl_beta.toml`` with the dummy switch drawn (SIGNOFF PASS); the
stage rows simulate the extraction:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC (kit's KLayout deck)
     - no violation
   * - LVS (Magic and netgen)
     - match, 377 devices and 22 ports
   * - area (``bl_beta.area_um2``)
     - 8133.1 um2
   * - wiring capacitance (``bl_beta.wiring_fF``)
     - 1463.2 fF
   * - largest wiring loads (each net's capacitors in the extracted netlist, summed)
     - vss 547 fF, e5 437 fF, e6 427 fF, g 412 fF, e4 328 fF, e3 203 fF, x 134 fF
   * - stage DC gain, tt / slow_cold / fast_hot
     - 77.4 / 75.1 / 78.0 dB
   * - stage phase margin, tt / slow_cold / fast_hot
     - 93.6 / 94.8 / 92.1 deg
   * - own LU.b and wide-metal checks (rules bench)
     - 0 and 0
   * - planted fault ``gamma_unit_open``
     - caught by lvs

Magic extracts the dummy with one terminal for both its ends and gives the other end x's
Metal1 area and perimeter as its junction (as = 5.14p, ps = 47.4u, against 0.68p and 4.68u
drawn). The stage deck of that run at tt, run again with the schematic's as and ps on the
dummy, gives 77.4 dB and 93.7 deg, within 0.05 deg of the run's own margin.

Most of g's and the code groups' wiring is the bottom plates themselves: each plate
couples about 0.6 fF to the vss grid, 0.4 fF to the substrate and 0.26 fF to each
neighbouring plate.
