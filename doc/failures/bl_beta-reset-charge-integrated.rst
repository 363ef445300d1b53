Q taking G's reset level integrated the reset's charge: S ran away at code +63
============================================================================

What was seen
   With G reset through phi2 on p2e and the offset-compensated Q taking g's level while G
   was still in reset (its top plate on p2r), the topcode run at code +63, tt, with the
   extracted G (4 um reset NMOS, no dummy) took S from vref + 0.20 V at 7 us to
   vref + 1.23 V at 22 us, still rising, with V at vref - 0.92 V; Q rose by about 1.5 mV a
   clock. The run then stopped on its time step three times.

Cause
   G's phi1 level carries the reset's channel charge d on its summing node, d/C_F, and the
   reset level that Q takes does not, so Q integrates d/C_F each clock, 10.9 mV at tt by
   the estimate of a 4 um hv NMOS (11.0 mV in a block run). At code +63 the inner loop
   multiplies a constant error e that Q integrates by about 146 at S; the budget is 4 mV
   (``doc/design.rst``, Offset storage). A reset of 1 um would have left about 2.7 mV at tt
   and 3.5 mV at fast_hot, most of the budget, and its drawn drain missed g's via (LVS:
   port g lacks a source/drain; in the run G sat at +190 mV).

Fix
   A dummy NMOS of half the reset's width (2 um, drain and source on G's summing node) on
   p2b, which rises a few ns after the reset opens, takes the channel charge back before
   Q's sample of g's phi1 level. With it the same run (schematic G) settled S at
   vref + 189 mV at tt and vref + 132 mV at fast_hot, an error of 1.31 and 0.95 mV that Q
   integrates, and swings of 0.270 and 0.226 V with the input sample.
