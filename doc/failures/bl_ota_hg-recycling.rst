High-gain OTA as a recycling folded cascode (not used)
======================================================

What was seen
   The input pair split in halves, one half of each side folding into a PMOS diode whose 1:3
   mirror is the fold source of the other side (same tail, same output branch), doubles the
   low-frequency gm. At bl_ota's sizes (halves 24u/0.7u, mirrors 6u and 18u at L = 1u) the
   least gain in S's and Q's fixtures was 79.9 / 80.8 / 79.8 dB at slow_cold / tt / fast_hot,
   but S's reset loop had 29.0 / 27.5 / 25.0 deg; with the mirrors at L = 0.5u, 35 / 33 /
   30 deg. A 0.94 pF output cap gave 65.3 / 63.6 / 60.8 deg with S's reset crossover 39 to 43 %
   below bl_ota's and the gain down to 77.7 dB; a search over the sizes with that crossover
   left free found at most 76.6 dB at 62 deg (scratch decks of S's and Q's fixtures, not
   committed).

Cause
   The cross mirrors' diode nodes put a pole and a zero below S's reset crossover (110 to
   150 MHz). The doubled gm is gone there, and the pair's phase lag stays.

Fix
   Not used; bl_ota_hg keeps bl_ota's input and fold sources and gets its gain from boosted
   cascodes.
