OTA gain at the swing ends, ss 3.0 V 105 C (fixed)
==================================================

With ncas taken from a 1u/4u diode and pcas from a 2u/2u diode, the OTA had 60.4 dB at
vref - 0.8 V and 61.7 dB at vref + 0.8 V at ss, 3.0 V, 105 C with bcs resistors. The
bias current is highest there (low resistance), so the overdrives grow while the rail is
at its lowest. At 0.7 V output the NMOS cascode sat at its saturation edge (0 V of
margin) while the mirror under it had 0.17 V to spare. The long ncas diode also tracked the
L = 1u cascode poorly over temperature.

The ncas diode is now 0.4u/1.5u and the pcas diode 0.5u/0.6u (the PMOS cascode's length).
The margins are spread over both devices, and the same corner gives 62.0 dB and 61.6 dB
(open-loop DC sweep with the inputs at vref, run by hand). The mirror is left with only
0.03 V of margin at slow_cold, where the gain is still 69.4 dB.
