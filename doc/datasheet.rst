benlat datasheet
================

benlat is a second-order switched-capacitor bandpass and notch filter, sampled at 1 MHz,
whose centre and bandwidth are set by two independent codes. This page gives its pins, its
codes and the figures measured so far; each figure names the run that made it and whether
it comes from the schematic, an extracted layout or the model.

Pins of benlat_core
-------------------

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vin
     - in
     - signal, single-ended about vref; sampled at the end of phi1
   * - vref
     - in
     - mid-rail reference, vdd/2, from the bench or the host chip
   * - clk
     - in
     - 1 MHz sampling clock; phi1 while high, phi2 while low
   * - clr
     - in
     - high empties the integrator Q; a static level
   * - b6 .. b0
     - in
     - beta code, two's complement, beta = code/64; static levels
   * - a3 .. a0
     - in
     - alpha code, alpha = code/16; static levels
   * - vband
     - out
     - bandpass (1 - A)/2, valid at the end of phi2; drives 1 pF
   * - vnotch
     - out
     - notch (1 + A)/2, valid at the end of the next phi1; drives 1 pF
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

Operation
---------

Hold clr high for a few samples after power-up, then low. The outputs are sampled data:
read vband at the end of phi2 and vnotch at the end of phi1, in the same sample period for
vband and one half period later for vnotch. Each output is reset near vref in its other
phase. Code -64 puts a pole on the unit circle at z = -1, and the core rings at fs/2 there.
The ideal centre and bandwidth of every code are in ``doc/codes.rst``.

The inner state grows toward beta = -1 and with alpha near 1, so the largest input that keeps
every node within vref +- 0.8 V falls with the code. The plan's estimate, in mV, is below;
transistor runs of the whole table are not made yet.

.. list-table::
   :header-rows: 1

   * - alpha \\ beta
     - -63/64
     - -0.5
     - 0
     - 0.75
     - 63/64
   * - 0.5
     - 6
     - 150
     - 266
     - 266
     - 266
   * - 0.75
     - 6
     - 66
     - 114
     - 114
     - 114
   * - 15/16
     - 2.3
     - 15
     - 26
     - 26
     - 26

Measured figures
----------------

The figures of the sign-off rows at each corner are in the README's results table, which names
the run that made them; every whole-core run simulates the extracted beta stage and the
other blocks as schematics with estimated wire loads. The measured codes are beta -32, 0 and
48 at alpha 12, beta 0 at alpha 8 and 15, and the top code +63 at alpha 12 at every corner
and over six mismatch samples (topcode bench: every OTA output within vref +- 0.8 V, centre
within 1 %). Codes +56, +61 and -63 are run by ``make topcode-codes``
(``runs/topcode_codes.txt``). Code -63 is not usable yet: at tt its beta stage and integrator
oscillate at fs/2 after clr (``doc/failures/code-m63-inner-oscillation.rst``).

.. figure:: plots/response_tt.png

   Bandpass and notch magnitude at tt, alpha 12/16, beta -32, 0 and 48: the DTFT of the
   transistor impulse responses (80 samples) of the lattice bench in the clean-clone run
   that the README names (schematic), with the ideal transfer of each code as dots. Made by
   ``make plots`` (``doc/plots/response.tcl``) from that run's folder.
