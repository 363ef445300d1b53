Level shifters
==============

``cells/bl_lshift.sp`` joins the code register ``bl_coef`` (the kit's 1.2 V cells, supply
``vddd``) to the core (3.3 V hv devices, supply ``vdd``). Twelve up-shifters take the code
bits ``b6..b0``, ``a3..a0`` and ``clr`` to the static 3.3 V enables of the arrays and of
Q's clear switch; two down-shifters take the phase lines ``p1`` and ``p2`` from the core's
clock generator to 1.2 V for the register's clocks. ``cells/benlat.sp`` is the top cell,
``benlat_core`` with the register and the shifters between them:
``vin vref clk rst_n ld bin6..bin0 ain3..ain0 vband vnotch vdd vddd vss``.

Up-shifter
----------

A cross-coupled pair: two hv NMOS pull-downs driven by the bit and its complement (a kit
``sg13g2_inv_1`` on ``vddd``), two hv PMOS loads cross-coupled on ``vdd``, and an hv
inverter that drives the enable.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - why
   * - pull-downs
     - 4 / 0.45
     - with 1.08 V on its gate at ss -40 C an hv NMOS gives 33 uA/um (Vds 1.8 V): 130 uA
   * - cross-coupled loads
     - 0.5 / 1
     - 59 uA at ss -40 C with vdd 3.6 V, under half the pull-down; small gates on the
       internal nodes
   * - output inverter
     - N 1 / 0.45, P 3 / 0.4
     - drives about 60 fF: the code switch gates of one enable and 40 fF of wire

The pair is weakest where the pull-down has the least gate drive and the load the most:
ss -40 C with ``vddd`` 1.08 V and ``vdd`` 3.6 V (second review, R2.2). The bench runs that
pair.

Down-shifter
------------

No thin-oxide gate may see ``vdd``. The phase line passes three hv stages on ``vdd`` and
one hv inverter on ``vddd``, whose output alone reaches the standard cells through an
``sg13g2_buf_2`` that restores its slow rise and drives the register's clock tree.

.. list-table::
   :header-rows: 1

   * - stage
     - size (um)
     - why
   * - inverter on vdd
     - N 1.5 / 0.45, P 0.5 / 0.4
     - switches low, at 1.03 to 1.14 V over the corners (a DC sweep), once the line is
       near the core's switch thresholds
   * - delay stage on vdd
     - N 0.5 / 1.5, P 1.5 / 1.5, cap_cmim 9 x 9
     - the clock generator's non-overlap stage (about 1.7 ns at tt), so that the delay
       tracks the gap that the enables' change must fit in
   * - inverter on vdd
     - N 0.5 / 0.45, P 1.5 / 0.4
     - sharpens the stage's ramp
   * - inverter on vddd
     - N 1 / 0.45, P 4 / 0.4
     - the loading (falling) edge goes through the NMOS with vdd on its gate; the PMOS has
       only vddd of drive (6.5 uA/um at ss -40 C, 1.08 V) on the rising edge, which is not
       timed

The first down-shifter had only the clock generator's chain inverter before the inverter
on ``vddd``, and the enables began to move while ``p1`` was still above 10% of ``vdd``
(``doc/failures/bl_lshift-enables-before-phase-off.rst``).

Estimated wire loads (``cparasitic``): 40 fF on each enable (the run across the core), 5 fF
on each register output, 20 fF on ``p1`` and ``p2`` from the core to the shifters, 10 fF on
the shifted phase lines, 1 to 2 fF on the shifters' inner nodes. They sit in
``bl_lshift``, so that its bench carries them too.

Bench
-----

``benches/lshift.tcl`` (bench ``lshift``) is one ngspice run for each supply pair: the
corner's own, and at slow_cold also ``vdd`` 3.6 V with ``vddd`` 1.08 V. In each, a 1 MHz
bench clock with 5 ns edges through 1 kOhm drives the real ``bl_clkgen``, whose lines carry
the clock bench's 1 pF loads; the down-shifters clock the register's gate netlist
(``cells/bl_coef.sp``) and the up-shifters drive the devices that each enable drives in the
core (an inverter, a transmission gate's PMOS and an off switch for ``b5..b0``; an
inverter and a transmission gate's NMOS for ``b6`` and ``a3..a0``; Q's 2 um clear switch
for ``clr``; channels at ``vref``). The supplies ramp from zero over 1 us, the start-up
bench's ramp: the latches have no single operating point.

The register's inputs change at mid phi1 with 1 ns edges, 14 clocks: a reset and its
release, all enables 0 to 1 (-1, alpha 15), a held load, all enables 1 to 0, -64 (read as
-63, alpha 5), +63 (alpha 10), a reset in the middle of the codes, a load while in reset,
and a load after the release. Every enable is read at mid phi1 and mid phi2 from clock 1
against the register's rules (loads at the p1 and p2 falls that see ``ld`` high once
``clr`` has fallen; ``clr`` high with ``rst_n`` low and low from the second p2 fall after
its release), and each enable must change as many times as the reads say. Each change
outside a reset is timed: a beta enable must leave its old rail (by 10% of ``vdd``) after
``p1`` has fallen below 10% of ``vdd`` and reach its new one before ``p2`` rises above
10%; an alpha enable and ``clr``'s fall the same between ``p2``'s fall and ``p1``'s rise.

Figures: ``lshift.errors`` (reads wrong and changes missing or extra, summed over the
pairs), ``lshift.after_ns`` (least time from the opening edge to a change's start),
``lshift.margin_ns`` (least time from a change's end to the closing edge) and
``lshift.delay_ns`` (largest time from the opening line's half-supply fall to the enable's
half-supply crossing). A run that stops, can't be read or times no change fails the bench.

Results
-------

``signoff sim`` of the bench at each corner, schematic, 25 December 2026, on the cells of
commit da390f9 with the bench of the commit that updated this page, and
``cells/bl_coef.sp`` of 97cde7e; 43 changes timed in each run.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd / vddd (V)
     - errors
     - after (ns)
     - margin (ns)
     - delay (ns)
   * - tt 27 C
     - 3.3 / 1.2
     - 0
     - 3.145
     - 8.948
     - 5.097
   * - slow_cold (ss -40 C)
     - 3.0 / 1.08
     - 0
     - 3.786
     - 9.342
     - 5.782
   * - slow_cold (ss -40 C)
     - 3.6 / 1.08
     - 0
     - 3.453
     - 6.960
     - 5.220
   * - fast_hot (ff 105 C)
     - 3.6 / 1.32
     - 0
     - 2.789
     - 8.493
     - 4.791

In the runs of da390f9's bench (50 ns supply ramp, same cells) the figures were within
0.03 ns of these. There, from ``p1``'s half-supply fall at the load of code -1, the shifted
line's half-supply fall came 3.42 ns later at tt and the enable ``b5``'s half-supply
crossing 0.83 ns after that (register and up-shifter); 3.30 and 0.60 ns at fast_hot, 3.58
and 1.38 ns at slow_cold, 3.09 and 1.47 ns at the hard pair. The least margin is at the
hard pair: at slow_cold, ``vdd`` 3.6 V instead of 3.0 V cut it by 2.4 ns.

Each run is about 12,800 to 13,300 accepted and 5,600 to 5,900 rejected time points for
14.2 us, 460 to 495 s of one core on a shared machine (ngspice ``rusage``). For
comparison, the clock bench (the generator with the same loads) took 89 s for 5 us at tt.
The fast_hot run stopped once on its time step at 8.13 us, at an inner node of one of the
register's ``sg13g2_mux2_1`` cells just after a p2 fall, and the runner's second maximum
step (20.5 ns) finished it; about 5 minutes lost. With the 50 ns supply ramp the tt run had
stopped twice at 87 ns, at the bias's ``pbias`` as it started.
