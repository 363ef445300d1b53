Whole-core runs that stopped where a phase opened after a quiet gap
====================================================================

What was seen
   The first cuts of the shallow clock generator (one slow edge for the non-overlap in place
   of the four-stage chain) stopped whole-core runs with "Timestep too small" far more often
   than the chain had: 3 of 8 runs of 30 clocks with a slow ramp into an inverter ahead of
   the other phase's NOR, 2 of 5 with the ramp into the NOR itself, 3 of 8 with a two-stage
   delay of 14 um caps, and 3 of 7 with p2r's timer fed from the early complement line.
   Nearly every stop fell 12 to 21 ns after a bench clock edge, where the next phase's
   lines rise, most often phi2's. Runs of the same decks with the old generator ran through
   (one stopped in the power-up, as before). These were pricing decks, each a 30- or 40-clock
   run of the core at tt, slow_cold, fast_hot or ff 3.6 V -40 C, beta -32, 0 or 48, alpha 12.

Cause
   In the gap nothing but one slow node moves, so the error control lets the step grow to
   about 1 ns (0.4 to 1.2 ns read off one such run at slow_cold). The NOR's output was a light
   node, a small inverter and a gate or two, and it snapped within one such step when the
   gap node crossed the NOR's threshold; a Newton iterate of that step held a NaN, which the
   compiled device models never leave (``core-timestep-nan.rst``). The four-stage chain kept
   the step near 0.5 ns up to the same instant.

Fix
   A 5 x 5 um cap_cmim on each NOR's output (about 37 fF), so that the node that starts the
   lines' rise moves over about a nanosecond and the error control shortens the step before
   the drivers switch. With it, 7 of 8 runs of 30 clocks ran through, and the eighth stopped
   in the power-up at 0.31 us, which the benches' restart covers at the cost of under a
   clock. It costs some 5 time points a clock.
