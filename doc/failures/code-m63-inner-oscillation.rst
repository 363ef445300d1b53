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
   Not found. At beta = -63/64 the summer hardly sees q: s2 = (2 - gamma) q +
   (gamma - 1) p with gamma = 127/64, so S carries q with a weight of 1/64, and the inner
   loop by itself is q+ = (1 - gamma) q + gamma p, a mode at z = -0.984. In the exact
   lattice both poles still sit at radius 0.866 (eigenvalues of the two-state map, checked
   with a gain error of 1 % and 3 % on Q's weight), so the growth comes from something
   that the linear equations leave out: the settling of G's and Q's half-volt steps each
   phase is the first suspect.

Fix
   None yet. Three circuits of G and Q (the first, G reset on p2r with the first
   offset-compensated Q, and the circuit in the core) show it. Code -63 has rows of its own
   in the topcode bench, topcode_m63_swing and topcode_m63_f0, which print nan while its run
   stops and stay on the open list; the top codes' rows are judged apart from it.
