benlat design
=============

The filter is the one-multiplier lattice of "Programmable switched-capacitor filter with
centre frequency and 3 dB bandwidth independently tunable" (M.Sc. dissertation,
COPPE/UFRJ, 2013), chapter III. Its inner section is rewritten with gamma = 1 - beta, so
that the beta multiplier is a single array of always-positive weight:

::

   g  = gamma (p - q)        q+ = q + g        s2 = 2q - p + g          inner section
   v2 = x + alpha (x - s2)   notch = (v2 + s2)/2   bandpass = (2x - v2 - s2)/2
   p is v2 of the previous sample

Every coefficient is one capacitor ratio used once. A ratio error then moves w0 or wb but
keeps abs(A) = 1, and only the unit-weight additions set the notch depth.

Stages and phases
-----------------

Each sample n is phi1 then phi2. A reset stage is valid in one phase and has its feedback
cap shorted in the other. A branch sampled in the other phase adds; one sampled in its own
phase subtracts. The input x is sampled once, at the end of phi1, by three caps on one
bottom-plate edge (the early phase p1e opens their top-plate switches first).

.. list-table::
   :header-rows: 1

   * - stage
     - cell
     - valid
     - computes
     - caps (unit)
   * - D
     - bl_delay
     - phi1
     - p = v2[n-1]
     - 1 over 1 (150 fF)
   * - I
     - bl_neg
     - phi1
     - -p
     - 1 over 1 (150 fF)
   * - G
     - bl_beta
     - phi1
     - g/2
     - 64 gamma of 128 (5.2 fF)
   * - Q
     - bl_integ
     - updates in phi2
     - q+ = q + g
     - 2 over 1 (600 fF)
   * - S
     - bl_sum
     - phi2
     - 2q + g - p
     - 2, 2 and 1 over 1 (600 fF)
   * - V
     - bl_alpha
     - phi2
     - x + alpha (x - s2)
     - 16 and 16 alpha of 16 (25 fF)
   * - BP
     - bl_bpout
     - phi2
     - (2x - v2 - s2)/2
     - 2, 1 and 1 over 2 (150 fF)
   * - N
     - bl_nout
     - phi1 of n+1
     - (v2 + s2)/2
     - 1 and 1 over 2 (600 fF)

The weights that set the notch (Q's 2G, S's 2Q and 2G, N's pair) use 400 um2 units, since
each weight is a ratio of two caps with 1%/sqrt(um2) of mismatch each. G's units only move
the centre, so they are 5.2 fF and keep V's load near 1.6 pF.

G's array keeps its top plate on G's summing node, and G's reset switch opens on the early
line p2e, ahead of the bus from V. From then on the charge on that node is fixed with G's
offset and the switch's charge in it. This is the stage that is drawn: with a Q that takes
g's phi2 level, its reset would open early in phi2 on p2r, and the offset and charge would
sit alike in both of g's levels and cancel. That Q is not in the core yet. A first run of G
resetting on p2r, which opens about 190 ns into phi2, with the first Q broke the lattice at
tt (bandwidth +32 % at beta -32, +16 % at beta 0, notch 14 and 19 dB, lattice bench with the
extracted G), as did the first offset-compensated Q with it (+20.6 % at beta -32). So G
resets on p2e, where V has settled, and p2r is built but drives nothing yet
(``signoff/pending``, ``offset_storage``).

Codes are static levels. A gamma group is on for a low bit b0..b5 and for a high b6, so
gamma*64 = 64 - code and the inversions (`bl_inv`) are the only decode. A disabled group's
plates sit at vref through a single NMOS; one clocked pair of transmission gates per array
feeds the enabled groups.

Switches on vref and on summing nodes are single NMOS devices; switches that carry a signal
are transmission gates (`bl_tg`, 1.2 to 1.9 kOhm over 0.7 to 2.6 V at every corner). Reset
switches are 4 um wide: at 2 um their resistance and the summing node's gate capacitance cost
the beta stage 7 degrees of phase margin in its reset phase.

OTA and bias
------------

`bl_ota` is an NMOS-input folded cascode with a low-voltage cascode mirror, about 58 uA at
tt, with 0.25 pF at its output. The reset phase is its worst loop (unity feedback, only wire
load), which is where the phase margin is read. `bl_bias` is a beta multiplier on a 17 kOhm
rppd with a start-up branch, and it gives the cascode gate voltages. Its current goes as
1/(mu R^2), so the OTAs draw 0.73x of tt at slow_cold and 1.4x at fast_hot. The four bias
lines are decoupled by cap_cmim against clock kickback.

Clock
-----

`bl_clkgen` makes the two phases from cross-coupled NOR gates. Each phase has a four-stage
non-overlap delay, an early line and a late line, each line with its complement. The late
line rises with the early line and falls one delay stage (about 3 ns at tt) after it, since
only the opening edge needs the order for bottom-plate sampling. The delays are inverter
chains loading cap_cmim, and an earlier RC delay stalled the simulator
(``doc/failures/core-timestep-gear.rst``). The stack nodes of the NOR and NAND gates carry a
small cap_cmim for the simulator's sake (``doc/failures/core-timestep-nan.rst``).

The third line, p2r, is an early reset for G, for the Q that takes g's phi2 level; it drives
nothing yet. It rises with phi2 and falls when a PMOS fed from the
bias (a quarter of the bias branch) has ramped a 9 x 9 um cap_cmim past an inverter's
threshold, so its length follows the OTA currents: 191 ns at tt, 244 ns at slow_cold and
145 ns at fast_hot, which leaves G 292, 238 and 339 ns to settle before Q samples at p2e's
fall (clock bench, ``signoff sim signoff/benlat.toml clock``, schematic).

Simulation
----------

Runs use ngspice 45 on one thread with ``method=trap reltol=1e-4``. Schematic nets carry
estimated wire loads (the kit's ``cparasitic``), and every MOS has its junction areas and
perimeters. Each bench powers the chip up: every source rises from 0 over 1 us and the run
starts from rest (``uic``), because a DC operating point of the whole core failed at
slow_cold and left the run crawling (``doc/failures/core-operating-point.rst``). A run can
still stop with "Timestep too small" at a clock edge (``doc/failures/core-timestep-gear.rst``
and, for the cause, ``doc/failures/core-timestep-nan.rst``). The benches then run it again from the start with a smaller maximum step (25 ns, then
20.5 ns, then 16.5 ns), print a note that says so, and take the figures from the complete
run only.

In an impulse run clr is held to 3 us, the input rises by 100 mV for sample 39 only, and
the samples from the step on are measured: 80 at alpha 12 and in the notch bench, 48 at
alpha 8 and 96 at alpha 15, so the runs are 122, 90 and 138 clocks. The 37 clocks between
clr and the step let the loop's ringing from its reset state to its offset state die away
(``doc/failures/impulse-settle.rst``). The exact biquad cut at those lengths keeps its
centre and bandwidth within 0.005 % and its notch above 95 dB (test ``truncation_floor``).
That is shorter than the specification's 256 clocks, and stays on the open list: about 650
time points a clock, most of them while the clock generator switches, make a clock cost
about 7 s of one core, and CI holds 21 impulse runs and three carrier runs. One 256-clock
run at tt (beta -32, alpha 12; 214 samples read; 25.6 minutes of one core) gave a centre
error of -0.11 % and a bandwidth error of +0.44 %, where its first 80 samples give -0.04 %
and +0.57 %: the tail of the transistor response carries more than the exact biquad's, and
the difference is small against the 1 % and 8 % limits.

The 25 ns bound on the step moves the figures a little. The same 90-clock run at tt (beta 0,
alpha 8, 48 samples), once with a 5 ns and once with a 25 ns bound, gave a centre error of
-0.025 % and +0.023 %, a bandwidth error of +0.38 % and +0.24 %, a bandpass gain of -0.028
and -0.024 dB, and a notch of 51.9 and 53.6 dB. That is the simulator's own spread, and it
is small against every limit; the 5 ns run had 21 % more time points.
The carrier run is 106 clocks: 40 to settle and 64 read. Its window, its stop and clr's
release follow from the settle count and the window length in ``lib/measure.tcl``.

Time points
~~~~~~~~~~~

A whole-core clock costs about 650 accepted time points. They fall in clusters of some ten
points at each switching node, one after another through the clock generator's chains, and
no node owns more than about 4 % of them (a 12-clock run of the generator alone with every
node saved, the fastest-moving node charged with each step). Trapezoidal steps are held by
the charge tolerance, which for the switches' and gates' small charges is
``reltol * chgtol`` = 1e-18 C.

The runs below were made to cut that count. Each is a whole-core run from the power-up
(beta 0 or as named, alpha 12, schematic with wire loads) on one core, read with ngspice's
``rusage all``. Points are accepted time points a clock after the power-up.

.. list-table::
   :header-rows: 1

   * - circuit and settings
     - points a clock
     - stops
   * - first circuit, ``chgtol`` default (1e-14), 14 us at tt
     - 655
     - none in that run (9001 accepted, 3605 rejected, 46690 iterations, 75.6 s)
   * - first circuit, ``chgtol=1e-12``, step bound of 5 ns during the ramp
     - 178
     - 3 of 6 runs of 14 us (tt, slow_cold, fast_hot; beta -32, 0, 48)
   * - the same with caps on the NOR stack nodes
     - 178
     - 1 of 3
   * - reworked generator, ``chgtol=1e-12``
     - 168
     - 5 of 6
   * - reworked generator and 10 fF on every gate output, ``chgtol=1e-12``
     - 178
     - 3 of 3
   * - reworked generator, ``chgtol=3e-13``
     - 278
     - 2 of 3 runs of 45 clocks
   * - reworked generator, ``chgtol=1e-13``
     - 360
     - 2 of 3 runs of 45 clocks
   * - reworked generator with its final reset delay, ``chgtol`` default
     - 655 to 670
     - none in 3 runs of 45 clocks (tt beta 0, fast_hot beta 48, slow_cold beta -32)

Every run with a looser charge tolerance also stopped during the supply ramp unless the step
was bounded there. A looser tolerance lets the step grow into events that the simulator
can't leave once a Newton iterate holds a NaN (``doc/failures/core-timestep-nan.rst``), so
the configurations keep ngspice's default. The reworked generator shares rising edges
between its early and late lines and drops a gate from each line pair, but the reset delay
added for G brings its count back to the first one's. So the budget of 200 points a clock
is not met, and the impulse runs keep their lengths (pending ``impulse_length``).

The same 90-clock run at tt (beta 0, alpha 8, 48 samples, the first G and Q) with the first
and the reworked generator gave 651 and 653 points a clock, and 652 and 688 s of one core
on a machine busy with other runs. Its figures were a centre error of -0.019 % and
-0.047 %, a bandwidth error of +0.26 % and +0.10 %, a bandpass gain of -0.026 and -0.020 dB,
and a notch of 52.7 and 57.2 dB. The reworked generator moves the late line's rising edge,
so the notch moves by more than the step sequence alone moved it.
