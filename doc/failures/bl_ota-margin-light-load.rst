OTA phase margin with a light load (fixed)
==========================================

The first cut of bl_ota had a 8u/2u NMOS mirror, 1u PMOS cascodes and no compensation
capacitor. In unity feedback with a 0.3 pF load at tt its phase margin was 41 deg at a
126 MHz crossover, against 65 deg wanted.

The cause was two poles near the crossover. The mirror gates carried about 90 fF, which put
the mirror pole near 140 MHz, and the long PMOS cascodes added gate and junction
capacitance at the fold nodes.

The mirror was cut to 6u/1u, the PMOS cascodes to L = 0.6u, and a 0.2 pF cap_cmim was
placed from the output to vss. The margin with 0.3 pF is now 68 to 71 deg at tt,
slow_cold and fast_hot. The price is settling with 2 pF at a feedback factor of 0.3, which
went from about 205 ns to 222 ns at tt (unity-feedback loop-gain and step decks, run by
hand at each corner).

In the beta stage itself (bench stage, reset phase, code -64) the same OTA gave 58.6 deg at
tt and 60.1 deg at fast_hot, below the 60 deg row: the 2u reset switch and the summing node's
gate capacitance add a pole near 800 MHz. The reset switches of every stage were widened to
4u and the compensation cap raised to 0.25 pF, which gave 65.6 deg at tt, 67.6 deg at
slow_cold and 62.9 deg at fast_hot (signoff sim signoff/bl_beta.toml stage, schematic).
