Crossover current after the RC delays
=====================================

With the generator unloaded, benches/clock.sp (line loads removed) drew 24.8 uW at tt. The
inverters that follow the two RC nodes of each phase were ordinary 0.5/1.5 um stages, and
their inputs ramp for several nanoseconds, so both devices conduct through most of each
edge.

Fix: those two stages use long channels (0.3/0.9 um wide, 1.5 um long in the first try,
1 um in the final cut, see the early-gap note). The unloaded generator then drew 17.1 uW
and 17.4 uW at tt. About 6 uW of what is left charges the four RC capacitors.
