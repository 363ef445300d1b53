Code register
=============

``bl_coef`` (``rtl/bl_coef.sv``) holds the beta code ``b`` and the alpha code ``a`` that
the analog core's arrays read, on the kit's 1.2 V standard cells (``sg13g2_stdcell``,
supply ``vddd``). It is clocked by level-shifted copies of the core's phase lines, not by
``clk``, so that each code changes only in the non-overlap after the phase whose array
reads it: the gamma array is in use from phi2(n-1) to phi1(n) and the alpha array from
phi1(n) to phi2(n). No array sees two codes in one sample.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - ``rst_n``
     - in
     - low: clears ``b`` and ``a`` and raises ``clr`` at once (asynchronous)
   * - ``ld``
     - in
     - high at a capturing fall: load the codes
   * - ``bin[6:0]``
     - in
     - beta code, two's complement, -64 to +63
   * - ``ain[3:0]``
     - in
     - alpha code, 0 to 15
   * - ``p1``, ``p2``
     - in
     - the phase lines at 1.2 V: p1 high in phi1, p2 high in phi2, never both
   * - ``b[6:0]``
     - out
     - beta code to the gamma array's enables
   * - ``a[3:0]``
     - out
     - alpha code to the alpha array's enables
   * - ``clr``
     - out
     - empties Q's feedback cap while high

Operation
---------

- ``b`` loads ``bin`` at p1's fall when ``ld`` is high, so it changes in the non-overlap
  after phi1; ``a`` loads ``ain`` at p2's fall, in the non-overlap after phi2.
- Code -64 (``bin = 7'b1000000``, beta = -1) puts a pole on the unit circle at z = -1, so it
  loads as -63 (``7'b1000001``). Every other code loads unchanged.
- ``ld`` held high for at least one sample (1 us) with the codes stable while it is high
  loads both codes: the first p1 fall and the first p2 fall that see it high. In the flow
  the codes and ``ld`` are constrained to change in the first half of phi1 (5 to 250 ns
  after p1 rises), where both falls see them settled. ``ld`` that rises within the flops'
  setup and hold window of a fall can give a code mixed of old and new bits for one
  sample; the next fall, with ``ld`` still high, corrects it. ``ld`` that falls near a fall
  changes nothing, since the register already holds the code.
- Reset: ``rst_n`` low clears both codes (beta = 0, alpha = 0) and raises ``clr`` at once.
  Its release is synchronised by two stages on p2's fall: ``clr`` falls at the second p2
  fall after ``rst_n`` rises, in the non-overlap after phi2, before a phi1 begins. The codes
  stay cleared until then, so a load needs ``ld`` high after ``clr`` has fallen.

The register is 13 flip-flops: seven for ``b``, four for ``a`` and two for the release
of ``clr``; the codes' asynchronous clear comes from the second stage, so it is released in
step with the phases too.

Benches
-------

``benches/logic.tcl`` (bench ``logic``) runs:

- ``benches/logic_tb.sv`` in Icarus and in Verilator: phases as the phase generator makes
  them (p2 falls 5.5 ns after ``clk`` rises, p1 5.5 ns after it falls, each rise 6.5 to
  14.5 ns after the other line's fall, the non-overlap from ff 3.6 V -40 C to slow_cold), every beta code including -64 and every alpha code loaded
  with ``ld`` rising in each phase and each non-overlap, held one to three samples, -64 over
  its neighbours, back-to-back loads, ``ld`` held for twelve samples, reset in the middle
  of loads and released in each phase and 2 ns before p2's fall, and 400 random loads and
  resets. ``b``, ``a`` and ``clr`` are checked against a reference of the register 1 ns
  before and 2 ns after every phase edge, and each change of an output must fall in its
  non-overlap (or be the asynchronous clear). 18,324 checks a simulator.
- ``benches/logic_model_tb.sv`` in Icarus: the register in front of the real-number model
  (``model/bl_model.sv``). For eight code pairs (0, -32, 48, 61, -17, and -64 loading as
  -63; alpha 3, 8, 12 and 15) it resets, loads through ``ld`` and applies one input sample
  of 100 mV; the model's bandpass output, read at the end of each phi2 for 48 samples,
  must match the ideal lattice at the expected code within 5% of its peak and fit it better
  than the neighbouring beta and alpha codes.
- ``benches/logic_reset_tb.sv`` in Icarus: every input starts unknown, ``rst_n`` goes low
  with the phases running, ``ld`` goes low and the codes stay unknown; all twelve output
  bits are read 2 ns after every phase edge from the second sample on, through the reset
  and for about nine samples after its release.

It prints ``failures`` (the sum over the three runs) and ``reset_unknowns``. The planted
fault ``tests/faults/coef_edge.patch`` loads the codes on the phases' rising edges.

Flow
----

``benches/flow.tcl`` (bench ``flow``) runs the kit's stock ORFS flow on ``flow/config.mk``
and ``flow/bl_coef.sdc`` in the bench's run folder, then loads each Liberty corner alone
(``flow/corner_sta.tcl``: slow 1.08 V 125 C, fast 1.32 V -40 C) on the routed design with
its extracted parasitics and a 5% derate early and late. It prints ``violations`` (routing
DRC from the router's report, which must agree with its metrics, plus antenna nets from
``check_antennas``) and the worst of setup and hold slack at each corner. Before that it runs the routed netlist
(``6_final.v``) through ``benches/logic_tb.sv`` in Icarus on the platform's cell models,
and stops if any check fails there.

The SDC takes time 0 at p2's fall: p1 high from 6.6 to 500 ns, p2 from 506.6 to 1000 ns, the non-overlap being the least that
the clock bench measured (6.66 ns at ff 3.6 V -40 C, ``make crossings``). Each
code output must settle 5 ns before the next phase rises (``b`` before p2, ``a`` and
``clr`` before p1), leaving 5 ns of the 6.6 ns non-overlap to the shifters. The flow repairs at
both corners (``CORNERS = slow fast``), with clock-tree leaves of at most 8, tracks on the
cells' grid and fill without decap cells. The die is 130 um square: the stock power
grid's TopMetal straps need a core over about 60 um wide, and with a 120 um die the ring's
Metal3 vias sat 0.2 um from a pin at the die's edge (one spacing violation).

Figures of ``signoff sim`` with the ``logic`` and ``flow`` benches on commit e9962fb, and
the routed netlist's logic run of the commit after it
(RTL simulation and the routed gate netlist, not transistors):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - logic.failures
     - 0 (Icarus 0 and Verilator 0 in 18,324 checks each, model 0 over 8 codes)
   * - logic.reset_unknowns
     - 0 in 44 readings
   * - flow.violations
     - 0
   * - flow.slack_slow_ns
     - 0.369 (hold; setup 6.847)
   * - flow.slack_fast_ns
     - 0.0956 (hold; setup 7.435)
   * - cells
     - 79, 13 of them flip-flops; 1,281 um2, 18% of the core
   * - routed netlist in the logic bench
     - 0 failures in 18,324 checks
   * - time
     - 51 s for the flow on two cores, 53 s for the bench; the logic bench 12 s

With the fault applied, logic.failures was 7,442 (3,721 in each simulator).

Gate netlist
------------

``cells/bl_coef.sp`` is the flow's routed netlist (``6_final.v``, which holds no fill
cells) typed by ``flow/gates.tcl`` as one ``.subckt bl_coef`` with the ports
``rst_n ld bin6..bin0 ain3..ain0 p1 p2 b6..b0 a3..a0 clr vddd vss``. It is the routed
netlist, not the synthesised one, because the routed one carries the clock tree, the input
and output buffers and the hold buffers that load the phase lines and drive the shifters
(79 cells against 34). It instances the kit's cells by name and includes nothing: with
bl_coef a listed cell, the netlist that signoff hands a bench brings the cells' SPICE from
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`` (the kit's
``cornerMOSlv.lib``, which that file needs, is in signoff's header). The flow bench
regenerates it and prints ``flow.netlist_differs``, 1 when the committed copy is no longer
the flow's netlist (row ``flow_netlist``; ``make netlist`` writes it anew).
