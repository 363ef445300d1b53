Offset-compensated Q with NMOS switches integrated 14 mV a clock
===============================================================

What was seen
   The first offset-compensated Q (cap Cs in series with the OTA's input, the feedback cap
   switched from the summing node in phi2 onto the OTA's input in phi1, NMOS switches of 4,
   4, 2, 2 and 2 um) ran with G in a block run of the inner loop: G and Q with the clock
   generator, V from a stiff source at vref, code 0, schematic. q settled 27.9 mV above V at
   tt and 36.5 mV at fast_hot, so Q integrated 14.0 and 18.3 mV a clock referred to G's
   output, against a budget of 4 mV for everything that Q integrates. Q's summing node sat
   11.3 mV (tt) above vref in phi2, where it should sit at vref.

Cause
   Switch charge, not offset. The switch that closes the feedback cap onto the OTA's input
   in phi1 leaves about half its channel charge on that input when it opens (7.2 fC for
   4 um at tt, from 3.6 fC a micrometre measured on a lone switch opening at mid-rail). The
   charge stays on Cs's input plate through phi2 and moves the virtual ground by 7.2 fC over
   600 fF, 12 mV, which the 2G branch integrates. The switches from x and t to vref leave
   their share on nodes that Q integrates too.

Fix
   Every switch of Q is an NMOS and PMOS pair at mid-rail, gates on a phase line and its
   complement, with the PMOS 1.7 times as wide, so that the two channel charges cancel
   (a lone 1 um PMOS releases 1.9 fC against the NMOS's 3.6 fC at tt, 2.4 against 4.3 at
   fast_hot, 1.4 against 3.0 at slow_cold). The pair onto the OTA's input is halved
   (2 and 3.4 um) and the pair from x to vref, all of whose charge is integrated, is the
   smallest (0.5 and 0.85 um). The same block run then gave +0.16 mV at tt, -0.43 mV at
   fast_hot and +0.49 mV at slow_cold, and with the kit's mismatch at tt (seeds 1 to 6)
   0.05 to 0.19 mV, where Q's and G's own offsets drew 0.2 to 4.6 mV. On the input pair
   alone, a PMOS 1.1 times as wide left +2.4 mV at tt and one 2.25 times as wide -8.6 mV;
   with every switch paired but the x pair at 2 um, fast_hot read -3.0 mV, about 2 mV of
   it from the x pair.
