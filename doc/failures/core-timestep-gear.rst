Whole-core runs stopped with "Timestep too small" under gear integration
=========================================================================

What was seen
   The first lattice runs at tt stopped part-way with ``Timestep too small ... trouble with
   node "xcore.nbias"``: four of five runs with ``method=gear reltol=1e-3 trtol=3`` and one of
   five with ``method=gear reltol=1e-4``. The step where each run failed fell a few ns after a
   clock edge, and in the failing Newton iterations ngspice logged OSDI warnings that the kit's
   rppd model (r3_cmc) saw body-to-substrate voltages beyond its vmax, both in the bias
   resistor and in the clock generator's RC delays.

Cause
   A Newton trial step far outside the rppd model's range at a clock edge, after which the
   step was cut to nothing. Decoupling the bias lines (2 pF on nbias and pbias, 1 pF on the
   cascode lines) did not change it, nor did a larger itl4 or abstol.

Fix
   Trapezoidal integration with ``reltol=1e-4`` (``[spice] options`` in both configurations).
   Five 20-clock runs of the lattice's codes all completed with it, with fewer time points than
   gear (13,800 against 17,700 in 20 us), and their sampled outputs agreed with gear's to
   0.1 mV. The bias-line decoupling was kept, since it holds the bias still against clock
   kickback.
