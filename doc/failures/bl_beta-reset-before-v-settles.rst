G's reset on p2r at 190 ns broke the lattice: g carries V as it was then
=========================================================================

What was seen
   With G's reset on p2r (open 191 ns into phi2 at tt) the lattice bench at tt, beta -32,
   alpha 12, read a bandwidth error of +20.6 %, a bandpass gain of -1.30 dB and a notch of
   17.2 dB with the offset-compensated Q (schematic G), and +31.9 %, -1.92 dB and 14.1 dB
   with the first Q and the extracted G; at beta 0 the latter read a centre error of
   -1.31 % and a notch of 19.2 dB. The first circuit had read +0.74 % and -0.05 dB at
   beta -32 (README, clean-clone run of 9676881).

Cause
   Once G's reset opens, the charge on G's summing node holds the gamma array's bottom
   plates at V's level of that instant. g's phi1 level is therefore
   g1 = x0 + (gamma/2)(V(t_r) - q), and S's 2G branch reads it: S uses V at the reset's
   opening where D, and through it I, use V at the end of phi2. Q takes the difference of
   g's two levels and is not touched. S and then V settle with a time constant of about
   45 ns at tt (S's loop crosses over near 4 MHz), so at 191 ns V was 2.7 % short of its
   final level (whole-core run, code +63, tt), and at fast_hot, where p2r opens at 145 ns,
   3.4 % short. In the exact lattice a 2.7 % shortfall of V in S's G term alone moves the
   centre by -0.74 % at beta 0 and puts the bandpass gain at -0.60 dB and the notch at
   23.5 dB at beta -0.5; the transistor runs, with larger steps at beta -32, were worse.
   The constant-gm bias holds the OTAs' gm, so S's and V's settling hardly moves over the
   corners, while p2r follows the bias current (145 to 244 ns).

Fix tried
   The reset line opened later, with the other parts unchanged: the timing cap of p2r's
   delay at 11.7 um instead of 9 um in a copy of the clock generator (open at 293 ns at tt,
   378 ns at slow_cold, 219 ns at fast_hot, 100 ns or more before p2e's fall). With the
   offset-compensated Q, beta -32 at tt then read +2.8 %, -0.21 dB and a notch of 33.0 dB,
   and a centre error of -0.05 %. The committed core resets G on p2e instead, where V has
   settled, which gives up the cancellation in Q (the offset-compensated Q samples g's
   phi2 level after G has settled from the reset, and on p2e there is no time for that).

Fix
   G resets through phi2 and opens at p2e's fall, where V has settled, and Q takes g's
   level while G is still in reset (its top plate leaves its summing node on p2r's fall)
   instead of after the reset. G's offset stays in both of g's levels; the reset's charge
   does not, and a dummy switch takes it back
   (``doc/failures/bl_beta-reset-charge-integrated.rst``, ``doc/design.rst``, Offset
   storage).
