Gain boosters too fast and unbalanced (fixed)
=============================================

What was seen
   The first bl_ota_hg ran each booster at about 1.25 uA (replicas 1.45u/0.6u and 0.72u/1u,
   mirrors and loads 1u/1u, the N load 1.25u/1u) with nothing on the cascode gates. Its least
   gain was 85.8 to 87.1 dB, but S's reset loop had 53.7 / 56.6 / 58.8 deg at fast_hot / tt /
   slow_cold, below the 60 deg row. With 150 fF on each cascode gate the loop had 70.5 to
   73.8 deg, but S's and Q's crossovers fell 8 to 12 % below bl_ota's. At fast_hot the N replica carried 2.26 uA and the P replica 1.62 uA, and the
   difference, taken from the output branch, gave 1.8 mV of offset.

Cause
   Without a cap each booster crossed near S's reset crossover, and the cascode gates moved
   with the fold and sink nodes there. The replicas' gm was 10 to 12 % of the cascodes', and
   that share of the signal current went into the boosters instead of the output. The two
   loads were different devices on different lines, sized without regard to each other.

Fix
   About 0.6 uA a booster: replicas 0.6u/0.6u and 0.4u/1u (4 to 6 % of the cascodes' gm), loads
   0.5u/1.25u on pbias and 0.8u/2u on nbias, which carry the same current within 0.07 uA at
   the three corners, and 54 fF on each cascode gate. S's reset loop has 68.0 to 70.9 deg, no
   crossover is more than 5 % below bl_ota's, and the offset is 0.05 to 0.45 mV.
