Code +63's centre moved with the simulator's settings
=====================================================

What was seen
   Code +63's centre at slow_cold read +0.95 % in CI, 0.05 points inside the 1 % limit. Runs
   that changed only the step bound read -0.33 % (2.5 ns) and +0.60 % (1.25 ns), while the
   exact lattice fitted to the same 64 samples (``benches/lattice_fit.tcl``) stayed at -0.05
   to +0.31 %, and the zero-input levels did not move.

Cause
   A slow residue of 6 to 11 uV rms, the simulator's charge error on the response, which the
   inner loop multiplies by 2/gamma = 128 at that code. The centre lies at 0.177 rad, and the
   DTFT's peak moves 0.1 points for 5 uV on every sample.

Fix
   The top-code bench body runs at reltol 1e-5, where the residue at slow_cold is 3.6 uV and
   the peak and the fit agree within 0.04 points (+0.28 %). It costs about 1.8 times the CPU
   of a run. Runs and table in ``doc/design.rst``, Clock.
