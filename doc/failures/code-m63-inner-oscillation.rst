Code -63: G and Q oscillate at fs/2 after clr (open)
=====================================================

What was seen
   Code -63, alpha 12, no input, tt, schematic, powered up from rest with clr released at
   3 us. G and Q swing in antiphase at half the sample rate and grow from clock to clock,
   while D, I, S and V stay within about 0.2 V of vref. With the first G and Q (the circuit
   of commit b038edb) q read +12, +165, -266, +361, -395, +436, -426 and +435 mV at the
   ends of phi1 of samples 3 to 10, where it levels off, and g the opposite. With G's
   reset on p2r and the offset-compensated Q the growth was faster (+264, -439, +576 mV)
   and the run stopped at 8.1 us with "Timestep too small". The topcode bench's run of
   code -63 stopped three times near 6.1 us with the same message. With G reset through
   phi2 and the offset-compensated Q taking its reset level (extracted G with its dummy,
   tt), q read +7, +218, -354, +471, -518 and +563 mV at the ends of phi1 of samples 3 to
   8 and the run stopped at 8.58 us, again three times. In the clean-clone run of bb440f3
   the run of code -63 also stopped at every attempt at fast_hot, and ran clean at
   slow_cold (largest excursion 0.179 V, centre -0.38 %), as at ss, 3.0 V, 105 C.

Cause
   Not an instability, and not G's or Q's settling: the swing is the lattice's own
   zero-input response to the state that clr's release leaves, and the runs stop where the
   simulator meets Q's largest steps.

   At code -63 the exact lattice's poles are -0.861 +- 0.090j: radius 0.866, but close to a
   double real pole, so its zero-input response grows as n 0.866^n before it falls, and Q
   takes p with a weight of gamma = 1.98. From V at p0 and q at vref, the exact lattice
   takes q to 5.44 p0 six clocks later (0.04 p0 at code +63). While clr holds Q, the outer
   section rings down from the power-up by alpha beta = -0.74 a clock, and at the release
   (3 us) V still sat 107 mV from vref at tt (123 mV at fast_hot, 90 mV at slow_cold), so
   q should peak near 580 mV. In the clean-clone run of bb440f3 (topcode codes, extracted
   G, tt, complete at the 13.5 ns step) q read +216, -356, +469, -520, +561, -556, +553,
   -516, +490 and -438 mV at the ends of phi1 of samples 4 to 13, and 158 mV at sample 20;
   its figures were a swing of 0.1385 V (Q at 24.54 us, the tail of that response) and a
   centre error of -0.27 %. The same run at slow_cold peaked at 475 mV, and the crossing
   run at ss, 3.0 V, 105 C at 561 mV: those runs only finished, and their swing, read
   from 20 clocks after clr, missed the peak.

   The effective weights of each sample, fitted in those runs (q at the end of phi1, p as
   V at the end of the phi2 before it; q+ and V+ on q and p by least squares over samples
   4 to 62, residue at most 0.03 mV rms):

   .. list-table::
      :header-rows: 1

      * - run
        - q+ = a q + b p
        - V+ = c q + d p
        - poles
      * - exact lattice
        - a = -0.9844, b = 1.9844
        - c = -0.0117, d = -0.7383
        - -0.8613 +- 0.0901j, radius 0.8660
      * - tt
        - a = -0.9806, b = 1.9855
        - c = -0.0129, d = -0.7365
        - -0.8585 +- 0.1038j, radius 0.8648
      * - slow_cold
        - a = -0.9799, b = 1.9833
        - c = -0.0131, d = -0.7358
        - -0.8579 +- 0.1049j, radius 0.8643
      * - fast_hot (samples 4 to 8, before its stop)
        - a = -0.9803, b = 1.9883
        - c = -0.0130, d = -0.7365
        - -0.8584 +- 0.1045j, radius 0.8648

   Q's effective gamma on q is 1.980 to 1.981 at every corner, below 2, and tt matches
   slow_cold to 0.001: G's and Q's half-volt steps settle in each phase at every corner,
   and nothing that scales with the code grows the loop.

   Every stop of a code -63 run fell 67 to 79 ns after a falling bench clock edge, early in
   phi2 while Q steps by about 1 V, in the clocks where q peaks: 12.5691 us at tt (bb440f3,
   and 322f78e, at the 16.5 ns step), 8.5785 us at tt (322f78e, an earlier step), 9.5681
   and 10.5670 us at fast_hot (bb440f3). That is the NaN Newton iterate of
   ``doc/failures/core-timestep-nan.rst``, met at the largest steps of the run.

Fix
   No cell changes. Proposed for the topcode bench (not applied): code -63 releases clr at
   12 clocks, so that V's power-up state has fallen by 0.74^9 = 0.065 before Q runs. A
   run's fifth field gives clr's release in clocks; ``deck``, ``timing``, ``swing`` and
   ``measure_run`` take it (default ``measure::clear``), and ``main`` passes it. The decks
   of codes +63, +56 and +61 are unchanged, byte for byte, and the measurement tests pass
   (166 passed, 0 failed).

   ::

      -    variable codes {{56 12 0.1 top} {61 12 0.1 top} {-63 12 0.006 m63}}
      +    variable codes {{56 12 0.1 top} {61 12 0.1 top} {-63 12 0.006 m63 12}}

   Runs of that bench, code -63 alone, cells of ad78507 (the same at 52d2877), extracted G:

   .. list-table::
      :header-rows: 1

      * - corner
        - largest q after clr
        - figures
        - run
      * - tt
        - 41 mV (sample 18)
        - swing 0.1382 V (Q at 70.54 us, the input's response), centre -0.27 %
        - stopped once at 24.6967 us at the 25 ns step, 197 ns after a falling clock edge
          (p2r's fall, the stop of ``doc/failures/core-timestep-nan.rst``); complete at
          20.5 ns, 87,740 points, 927 s of one core
      * - fast_hot
        - 48 mV (sample 18)
        - swing 0.1188 V (D at 65.54 us), centre -0.58 %
        - complete at the 25 ns step, 86,756 points, 947 s of one core
      * - slow_cold
        - 34 mV (sample 18)
        - swing 0.1794 V (Q at 70.04 us, the input's response), centre -0.47 %
        - complete at the 25 ns step, 89,025 points, 1,612 s of one core on a loaded
          machine

   fast_hot, which stopped at every step before, now gives figures. The zero-input levels
   did not move (tt: D +26.9, I -12.5, G -3.7, Q +6.3, S -1.4, V +2.0, BP +6.4, N +3.5 mV),
   and the swing is the input's response at every corner. The centre moved a little: tt
   -0.2746 % against -0.2685 % in the complete bb440f3 run (13.5 ns step), slow_cold
   -0.4655 % against -0.3844 %. Over samples 60 to 64, just before the step, the
   release at 3 clocks left the transient's tail on q, +-0.3 mV alternating about Q's
   zero-input level at tt and slow_cold, near the centre's own frequency; the release at
   12 clocks leaves +-0.05 mV.
   Code +63's deck is unchanged, and its tt run of the same day gave swing 0.2577 V and
   centre +0.0745 %, as in the bb440f3 run.

   In the product the same response follows any state that clr's release leaves: at code
   -63 and alpha 12 a V level of p0 at the release carries into G and Q up to 5.4 p0, and
   holding clr some ten clocks after the clock starts lets the outer section's power-up
   state fall first (by 0.75^10 = 0.06 at alpha 12 and beta near -1).
