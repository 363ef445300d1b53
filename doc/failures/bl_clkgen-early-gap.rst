Early-to-late gap too long at the slow corners
==============================================

The early phases must fall 3 to 6 ns ahead of the late ones. With a 45 kOhm, 120 fF
early-to-late delay and 1.5 um long inverters after the RC nodes, benches/clock.sp gave
6.11 ns at slow_cold and 5.34 ns at tt. Cutting the resistor to about 38 kOhm (rppd
0.5/74 um) gave 5.41 ns at slow_cold but still 6.19 ns at ss 3.0 V 105 C.

Cause: the long-channel inverter after the RC node adds a delay that spreads more over the
corners than the RC does, and it is slowest hot at low supply.

Fix: the inverter channels went from 1.5 um to 1 um. The gap is now 3.39 ns (ff 3.6 V
-40 C) to 5.79 ns (ss 3.0 V 105 C) over the six corners run.
