Impulse response corrupted by the loop's settling
=================================================

What was seen
   With clr released at 3 us and the input step 17 clocks later, the slow_cold lattice run at
   beta 48, alpha 12 did not count: its notch gain at DC was -1.79 dB, outside the 1 dB that
   makes a response valid (lattice bench, ``signoff sim ... lattice --corner slow_cold``, the
   schematic). The samples before the step showed why: the notch output rang from -9.2 mV to
   +13.2 mV after clr and was still 1.6 mV from its final 7.07 mV, and moving, at the step.

Cause
   clr empties the integrator with the stages at vref, but with the OTAs' offsets the loop's
   steady state is a few millivolts away, so releasing clr starts the natural response of the
   filter. At alpha 0.75 it decays as 0.866 a clock, to 0.09 of itself in 17 clocks. The
   measurement subtracts the mean of the eight samples before the step, which removes a
   constant but not a ringing tail; the tail adds to the impulse response, and its sum moved
   the DC gain of the notch.

Fix
   The step now comes 37 clocks after clr (settle 40 in ``lib/measure.tcl``), where the
   ringing is down to 0.005 of itself (under 0.1 mV here). Offset storage in G and Q, an open
   item, would also shrink the ringing at its source.
