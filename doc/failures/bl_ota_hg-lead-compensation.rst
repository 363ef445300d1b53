Lead network at the OTA output (not used)
=========================================

What was seen
   To win back the margin that longer channels cost, the output cap was split: 0.15 pF to
   vss, and 0.25 pF in series with an rppd of 1u/19u (about 5 kOhm). On a long-channel OTA
   (input 112u/0.8u, fold sources 54u/2u, PMOS cascodes 30u/0.8u, NMOS cascodes 40u/2u, mirror
   6u/0.8u), S's reset fixture of benches/ota.sp read 78.7 / 83.5 / 86.7 deg at fast_hot / tt /
   slow_cold, with 80.8 dB of least gain. A 10 mV step into that loop (a scratch deck, not
   committed) overshot 29.5 % at fast_hot, where bl_ota overshoots 11.0 %.

Cause
   Above the zero the output sees the resistor, not the cap, so the loop gain stays at -2 to
   -6 dB from 200 MHz to 1 GHz while the phase passes -180 deg there: 6.2 to 7.6 dB of gain
   margin. The bench reads the margin at the first crossing only, where the lead looks good.

Fix
   Not used; bl_ota_hg keeps bl_ota's 0.25 pF. A lead network at an output needs a gain-margin
   or step check beside the phase margin.
