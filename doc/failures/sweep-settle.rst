Sweep run read through clr's ringing
====================================

What was seen
   A transistor run of the sweep bench at a top code with alpha 14 and an input sample of
   27 mV did not count: at its input sample the outputs still rang by +-0.2 mV from clr's
   release, 8 % of the response, and the validity check rejected the response.

Cause
   The sweep took the top-code bench's fixed settle of 64 clocks, 52 clocks after clr's
   release at 12, while its sample count already followed the code. The loop rings from
   clr's state with the code's poles: at alpha 14 (pole radius 0.935) 52 clocks leave 3 % of
   that ringing, against 0.06 % at beta 0, alpha 12. Near beta = +-1 the two poles lie close together,
   and the state first grows, about five times at beta = -63/64, before it decays.

Fix
   The quiet stretch now follows the code (``benches/sweep.tcl``): the clocks after which the
   lattice's state matrix from the signal flow holds every state of unit size within 1e-4
   (``measure::ring_clocks``), plus the 8 baseline samples, and never fewer than the lattice
   bench's 37. Alpha 14 now waits 146 clocks, alpha 15 294 and code +63 91; the deck's step
   and stop follow (test ``sweep_deck_timing``).
