Notch over mismatch at slow_cold with no margin (fixed)
=======================================================

What was seen
   The notch bench ran its six fixed-seed mismatch samples at tt alone, over 80 samples.
   ``make notch-corners`` at commit b23c1ef (S and Q on bl_ota, D, I, S and V with their
   output caps; schematic, G extracted) read them at slow_cold and fast_hot over the
   specification's 256 samples: at slow_cold 41.41, 41.10, 42.05, 51.88, 35.59 and 39.25 dB,
   at fast_hot 44.50, 46.50, 47.96, 57.24, 37.91 and 41.97 dB. The worst, sample 5 at slow_cold, read 35.59 dB at the 10 ns step
   bound and 35.04 dB at 5 ns. Sample 5 is also the worst at tt (38.08 dB in the notch
   bench).

Cause
   S's and Q's finite gain sets the nominal depth (``make notch-trace``), and bl_ota's gain at
   mid-rail is 73.0 dB at slow_cold against 75.8 dB at tt, so the nominal notch there is
   about 3.6 dB shallower. Each sample's own ratio errors add to that, and at slow_cold
   sample 5 was left with less than 1 dB above the 35 dB limit.

Fix
   S and Q use bl_ota_hg, bl_ota with its output cascodes gain-boosted (89 to 91 dB in their
   fixtures over the corners). The seeds then draw other samples, since the draws follow the
   order of instantiation. ``make notch-corners`` at commit 5d15f74: at slow_cold 42.92,
   49.65, 44.23, 66.67, 41.34 and 50.90 dB, at fast_hot 45.24, 50.60, 41.44, 59.43, 47.04 and 49.24 dB; the worst, sample 5 at
   slow_cold, read 42.18 dB at 5 ns (``runs/notch_corners.txt``). At tt the notch bench
   reads 42.5 to 59.5 dB over the six samples (against 38.1 to 68.3 dB with bl_ota).
