High-gain OTA from longer channels (not used)
=============================================

What was seen
   bl_ota's least DC gain in S's and Q's fixtures (benches/ota.sp) is 69.4 / 72.8 / 72.6 dB at
   slow_cold / tt / fast_hot. NMOS cascodes of 16u/2u raised it to 73.6 / 75.1 / 74.3 dB and
   took S's reset loop from 72.0 / 70.3 / 68.1 to 68.6 / 65.9 / 62.0 deg. With every output
   device long (fold sources 48u/2u, PMOS cascodes 32u/1.2u, NMOS cascodes 16u/2u, mirror
   12u/2u) and the input pair at 1.4u, the gain reached 82.5 to 83.6 dB, but S's reset loop
   had 37.8 to 47.8 deg and the crossovers fell 24 to 45 %. A search over the output-branch
   lengths and widths, the input pair and the output cap (S's and Q's fixtures alone, in
   scratch decks not committed) found at most 79.7 dB with 60 deg and the crossovers 15 % down, and 78.9 dB with
   65 deg. On the way, 48u/2u fold sources carried 36.7 uA against bl_ota's 41.1 uA at
   fast_hot, less than the 44 uA tail; 54u/2u gave the same current as 24u/1u at every corner.

Cause
   S's reset loop (unity feedback, wire load) crosses at 110 to 150 MHz, and its next poles
   are the fold node (about 65 fF from the operating point, near 290 MHz at fast_hot), the mirror node and the sink
   nodes. 20 fF more on fold2, the mirror node or sink2 cost 2.4 to 2.9 deg there, and every
   longer device adds that much. The NMOS side also lacks headroom that no size gives back:
   the ncas line leaves the mirror 0.03 V over its saturation voltage at slow_cold (gm/gds 15),
   so the cascode alone would have had to be about five times longer.

Fix
   bl_ota_hg keeps bl_ota's branch as it is and boosts its two output cascodes: the boosters
   hold fold2 and sink2 at DC and add almost no capacitance at those nodes.
