Whole-core runs that stopped late in the run, at p2r's fall
============================================================

What was seen
   In the clean-clone run of 03c4038, with a first maximum step of 25 ns, nine whole-core runs
   stopped with ``Timestep too small ... trouble with node "vdd"`` and were run again from the
   start: the tt lattice runs of beta -32, 0 and 0 at alpha 12, 12 and 15 at 62.6979, 100.699
   and 111.697 us, the notch run of mismatch seed 4 at 102.678 us, the model bench's core run
   at 62.6979 us (the same deck as the lattice's, so the planted-fault copy of that bench
   stopped there too), the top-code runs of seed 1 and tt at 19.6932 and 2.69674 us, and the
   tt carrier and the slow_cold lattice run of beta -32 during the power-up (0.449 and
   0.720 us). The late stops cost some 500 whole-core clocks run twice, and the model bench's
   two runs, one after the other, became CI's longest path; that run did not end within CI's
   120 minutes.

   Most of the late stops fall about 0.697 us into a period: p2r's fall. There the reset
   delay's starved PMOS has ramped its node ``s`` linearly for some 150 ns into the first of
   two delay stages, and the error control, which finds the linear ramp easy, takes a step of
   22 to 25 ns into the cascade that follows (first stage, second stage, NOR, the p2r pair).
   A Newton iterate of that step returns NaN from the compiled device models, and the run
   can't leave it (``core-timestep-nan.rst``).

Cause
   The step bound, not the circuit: the same decks run alone stopped at the same instants,
   and each of the four early stops that were tried (tt top-code code +63 at 2.69674 us,
   seed 1 at 19.6932 us, the tt carrier, the slow_cold lattice run of beta -32) ran through
   when only the bound was 10 ns. So did the late ones: with the 10 ns bound the five tt
   lattice runs and the six notch runs over mismatch (``signoff sim signoff/benlat.toml
   lattice --corner tt`` and ``... notch``, the change that set the bound) all ran through
   with no restart, and gave the figures of the earlier runs within their spread (centre
   -0.12 to +0.00 %, bandwidth +0.74 to +0.97 %, notch 42.6 dB; seed 4's notch 36.7 dB).

Fix
   The runner's first maximum step is 10 ns (``lib/runner.tcl``), then 13.5, 8 and 16.5 ns for
   a run that still stops. A 12-clock run at tt (beta 0, alpha 12) took 8,428 accepted points
   and 91.1 s of one core at 10 ns against 7,976 and 87.7 s at 25 ns (``doc/design.rst``, Time
   points): the 10 ns bound trades the long step for fewer rejected ones. The restart stays,
   since a stop is still possible anywhere: a fast_hot run of beta 0 stopped at 0.66 us during
   the power-up with the 10 ns bound, where a restart costs under a clock.

Seen later
   In a clean-clone run with the 10 ns bound (commit 5e4a264, ended by hand at 50 minutes
   to take the change below) no lattice or notch run stopped late; the fast_hot lattice run
   of beta 0 stopped at 0.66 us in the power-up, as in the 12-clock run above. The runner then
   waited 47 minutes for the four runs beside it before it started that run again, so a stop
   that cost under a clock kept its bench twice as long. The runner now starts a stopped run
   again as soon as it ends (``runner::retry``; test ``lattice_restarts_at_once``).
