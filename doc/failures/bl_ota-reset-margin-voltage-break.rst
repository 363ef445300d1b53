Reset loops of D, I, S and V below 60 deg, read 10 deg high by the ota bench
===========================================================================

What was seen
   Read with voltage and current injection at the OTA's inverting input, D's reset loop had
   58.9, 61.4 and 55.2 deg at tt, slow_cold and fast_hot and 54.0 deg at ff 3.6 V -40 C, I's
   the same, S's and V's 56.9 to 57.1 deg at fast_hot. The ota bench had passed them at 68.9,
   70.7 and 66.4 deg.

Cause
   bl_ota's 0.25 pF output cap is its only compensation. In reset, D's and I's outputs carry
   about 20 fF of wire and open switches, S's and V's little more, so the crossover rises to
   100 to 170 MHz, where the fold and mirror poles and the reset switch against the input
   pair's gate take too much phase. The bench broke each loop with a voltage source alone and
   took T = -v(x)/v(inn), which holds only while the gate's impedance is far above the summing
   node's; near the crossover it is not, and that reading ran about 10 deg high.

Fix
   The ota bench reads each loop with both injections (``lib/loop.tcl``, Middlebrook's
   combination, tested on a known loop whose gate side is a capacitance). The core hangs
   another 0.25 pF on D's, I's, S's and V's outputs, last in ``cells/benlat_core.sp`` so that
   no other device's mismatch draw moves; G's drawn stage is unchanged. D's reset loop, the
   worst, then has 70.6 deg at tt, 72.4 at slow_cold, 67.8 at fast_hot and 67.1 at ff 3.6 V
   -40 C (``signoff sim`` of the ota bench, schematic). A row of the project's own,
   ``ota_pm_d_reset_cold``, holds D's reset loop at ff 3.6 V -40 C.

On the way
   With one bias, supply and vref shared by every fixture, the current-injected copies
   picked up the other fixtures' injections through vref and read crossovers near 6 Hz; each
   fixture now has its own. Unwrapping the phase from 1 mHz failed at fast_hot, where the
   fixtures' 1 GH DC loop rings with their caps near 10 Hz and turned G's and BP's phase by
   a whole turn; the phase is now unwrapped from a decade of gain above the crossover.
