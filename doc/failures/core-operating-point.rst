Whole-core runs at slow_cold crawled from a bad operating point
================================================================

What was seen
   CI (clean clone, commit ca64e9a) did not finish within its 120 minutes: the slow_cold
   lattice and carrier runs were still going when it was stopped, while tt and fast_hot had
   finished in about 75 minutes of wall time. A 20-clock impulse run at slow_cold, timed on
   its own on one core, had not finished after 16 minutes of CPU; the same run took 3 minutes
   at tt and fast_hot. Its log shows why: the DC operating point failed dynamic gmin, true
   gmin and source stepping, and only ngspice's transient operating point finished, leaving
   the bandpass output at 2.08 V with clr held (it must sit at vref, 1.5 V). The run then
   crawled from that state.

   The same 20-clock runs showed where the time goes at every corner: about 790 time points
   a clock, five sixths of them in the 50 ns after each bench clock edge, while the clock
   generator's inverter chains switch one stage after another. With the phases taken from
   ideal pulse sources (a diagnostic netlist, not a product change) the same run needed about
   500 points a clock and a quarter of the time.

Cause
   A DC operating point of the whole core has to resolve, at once, the latching NOR pair of
   the clock generator, the self-biased bias with its start-up branch, and eight OTAs in
   switched-capacitor loops whose switches the latch state decides. At slow_cold Newton's
   method found no point, and the fallback found a wrong one.

Fix
   The benches start the chip as it starts: every source (supply, reference, codes, clr, the
   input's mid-rail level) rises from 0 over 1 us, the bench clock starts at the end of the
   ramp, and the run starts from rest with ``uic``, so no operating point is solved. clr is
   held to 3 us. The 20-clock slow_cold run then took 178 s of one core, as tt and fast_hot
   do; the bias start-up inside each run is the one that the startup bench checks on its own.

   The maximum step between clock edges went from 5 ns to 25 ns (about 20 % fewer points; the
   figures it moves, by up to 0.05 % in centre and 2 dB in a 52 dB notch, are in
   doc/design.rst), and each run reads only the samples its figures need: 80 at
   alpha 12 and in the notch bench, 48 at alpha 8, 96 at alpha 15, and 64 in the carrier
   window. The exact biquad cut at those lengths keeps its centre and bandwidth within
   0.005 % (test truncation_floor). An impulse run is now 122, 90 or 138 clocks and the
   carrier run 106, where they were 154 and 171.

What was tried and not kept
   Looser Newton or time-step tolerances (``reltol=1e-3``, ``reltol=3e-4 trtol=50``,
   ``trtol=100``, gear with ``trtol=50``) stopped at the operating point or within the first
   microsecond with "Timestep too small" at ``xcore.nbias``, every node of the solution NaN,
   at tt with either start; ``trtol=50`` alone ran 2.6 times faster but stopped at 3.5 us in
   one of its two runs. The kit's rppd in the
   bias replaced by a plain resistor (a diagnostic) changed nothing, so the NaN comes from a
   MOS model evaluation, not from the resistor. The configurations keep ``method=trap
   reltol=1e-4`` and the default trtol.
