Clock non-overlap short at fast_hot
===================================

The first cut of bl_clkgen had a 60 kOhm, 150 fF non-overlap delay and 4/12 um line
drivers. benches/clock.sp gave nonoverlap_ns = 4.67 at fast_hot (ff 3.6 V 105 C), below the
5 ns needed, and 6.20 at tt.

Cause: the bench counts a phase as off only once its true lines are below 10% of the supply
and its complements above 90%, and as on from the first line that leaves those levels. The
gap therefore loses about half an edge at each end, and 0.69 RC of a 9 ns RC was not enough
once the fast corner had shortened R and C by about 18%.

Fix: the non-overlap RC went to about 75 kOhm and 165 fF (rppd 0.5/144 um, cap_cmim
10 x 11 um). With the later driver and inverter changes the same bench gives 7.82 ns at
fast_hot, 9.87 ns at tt and 12.2 ns at slow_cold.
