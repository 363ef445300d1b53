Code +63 with mismatch: S leaves its swing and the core locks up (open)
=======================================================================

What was seen
   Code +63 (gamma = 1/64), alpha = 12/16, no input, tt with mismatch seed 3, 120 clocks
   (a run by hand with the kit's mismatch models). After clr was released S climbed from
   -0.72 V to +1.01 V (from vref) within 15 samples, past the +-0.8 V swing, and from sample
   18 on the core stayed in a dead state: S at vref, Q at +0.19 V, G at -1 mV, every sample
   the same.

Cause
   At gamma = 1/64 the inner loop's DC gain is about 2/gamma, so the summed offsets of G and
   Q appear about a hundred times over at S, as the second review's case R2.1 predicted. Once
   S saturates, the loop does not recover.

Fix
   Not made yet: offset storage (correlated double sampling) in G and Q, before G is drawn.
   Until then codes above +56 are not specified, and the item stays in ``signoff/pending``
   under ``offset_storage``.
