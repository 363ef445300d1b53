benlat datasheet
================

Main figures
------------

Unless a row names another run, the figures come from ``.ci/run`` on a clean clone of commit
3182b8d (``SIGNOFF PASS``, the README's results), whose impulse runs read 80 samples after the
step (48 at alpha 8 and 96 at alpha 15), not the specification's 256. Every whole-core run
simulates the extracted beta stage and the other blocks as schematics with estimated wire
loads ("schematic, G extracted"). Limits are the specification's.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
     - corners
     - view
     - run (bench)
   * - centre error, beta -32, 0 and 48 at alpha 12
     - within 1 %
     - -0.13 to +0.11 %
     - tt, slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (lattice)
   * - bandwidth error, the same codes
     - within 8 %
     - +0.00 to +0.72 %
     - tt, slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (lattice)
   * - bandwidth spread over beta / centre shift from alpha 8 to 15
     - 5 % / 0.5 %
     - 0.38 to 0.63 % / 0.002 to 0.117 %
     - tt, slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (lattice)
   * - bandpass gain at the centre
     - within 0.5 dB
     - -0.05 to +0.01 dB
     - tt, slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (lattice)
   * - notch depth, beta 0, alpha 12
     - at least 35 dB
     - 57.3 to 63.8 dB
     - tt, slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (lattice)
   * - notch depth over mismatch seeds 1 to 6
     - at least 35 dB (stretch 50 dB)
     - 42.5 to 59.5 dB (stretch not met); 41.3 to 66.7 dB at slow_cold and 41.4 to 59.4 dB
       at fast_hot over 256 samples
     - tt; slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (notch); ``make notch-corners`` at 5d15f74 (``runs/notch_corners.txt``)
   * - carrier selection, fs/4 over fs/8, beta 0, alpha 12
     - at least 15 dB
     - 16.92 to 16.94 dB
     - tt, slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (carrier)
   * - supply power of the core
     - at most 2.1 mW at tt
     - 1.67 mW at tt (1.12 mW slow_cold, 2.55 mW fast_hot)
     - tt, slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (carrier)
   * - vband / vnotch offset from vref, beta 0, alpha 12
     - none
     - +4.66 to +7.72 mV / +2.73 to +4.27 mV (+5.96 / +3.54 mV at tt)
     - tt, slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (lattice, baseline before the input sample)
   * - vband / vnotch offset from vref, code +63, alpha 12
     - none
     - -24.7 to -23.5 mV / +31.0 to +35.5 mV
     - tt, slow_cold, fast_hot
     - schematic, G extracted
     - 3182b8d (topcode, BP and N levels with zero input)
   * - largest input for every node within vref +- 0.8 V
     - none
     - 114.7 mV at beta 0, alpha 12; 26.2 mV at alpha 15; 7.0 mV at code -63
     - tt
     - model
     - model bench parameters, source 5d15f74 (``doc/code_table.rst``)
   * - output noise, beta 0, alpha 12, vband / vnotch
     - none
     - 395 / 281 uV rms
     - tt
     - estimate from schematic ``.noise`` and kT/C
     - ``make noise``, tree 1112806 (``doc/noise.rst``)

Description
-----------

benlat is a second-order switched-capacitor bandpass and notch filter, sampled at 1 MHz,
whose centre and bandwidth are set by two independent codes. A code register on the kit's
1.2 V standard cells loads both codes through level shifters. This page gives its pins, its
timing, its codes and the figures measured so far; each figure names the run that made it
and whether it comes from the schematic, an extracted layout or the model.

Pins of benlat
--------------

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
     - 1 MHz sampling clock, 3.3 V levels; phi1 while high, phi2 while low
   * - rst_n
     - in
     - 1.2 V; low clears both codes and holds the integrator Q empty (asynchronous)
   * - ld
     - in
     - 1.2 V; high loads bin and ain (see Timing)
   * - bin6 .. bin0
     - in
     - 1.2 V; beta code, two's complement, beta = code/64; -64 loads as -63
   * - ain3 .. ain0
     - in
     - 1.2 V; alpha code, alpha = code/16
   * - vband
     - out
     - bandpass (1 - A)/2, valid at the end of phi2; needs a 1 pF load
   * - vnotch
     - out
     - notch (1 + A)/2, valid at the end of the next phi1; needs a 1 pF load
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, the analog core and the level shifters
   * - vddd
     - supply
     - 1.08 to 1.32 V, the code register

The core alone, ``benlat_core``, takes the codes and clr as static 3.3 V levels and brings its
phase lines p1 and p2 out for the shifters; the benches of the lattice, notch and top codes
run it that way.

Pins of benlat_core
-------------------

The core has the top's vin, vref, clk, vband, vnotch, vdd and vss, and in place of the
register's pins:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - clr
     - in
     - 3.3 V; high empties the integrator Q; a static level
   * - b6 .. b0
     - in
     - 3.3 V; beta code, two's complement, beta = code/64; static levels
   * - a3 .. a0
     - in
     - 3.3 V; alpha code, alpha = code/16; static levels
   * - p1, p2
     - out
     - the phase lines, for the register's level shifters

Operation
---------

After power-up, hold rst_n low for at least one sample, then release it. The register holds
Q empty (clr high) until the second fall of phi2 after rst_n rises, and loads no code before
that. Then raise ld for at least one sample with the codes stable: the beta code takes effect
at the fall of phi1 and the alpha code at the fall of phi2 that see ld high, each in the
non-overlap before the phase whose array reads it, so no array sees two codes in one sample.
The register and its gate netlist are described in ``doc/logic.rst``, the shifters in
``doc/lshift.rst``.

The outputs are sampled data: read vband at the end of phi2 and vnotch at the end of phi1,
in the same sample period for vband and one half period later for vnotch. Each output is
reset near vref in its other phase. The ideal centre and bandwidth of every code are in
``doc/codes.rst``, and the model's in the code table below.

Timing
------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - ld and codes change
     - 5 to 250 ns after phi1 starts (p1 rises about 19 ns after clk rises at tt, 12 ns at
       ff 3.6 V -40 C)
     - the flow's constraints (``flow/bl_coef.sdc``)
   * - ld high
     - at least one sample (1 us), codes stable meanwhile
     - ``doc/logic.rst``
   * - beta enables change
     - 2.8 ns or more after p1 falls, settled 7.0 ns or more before p2 rises (1.9 and 4.0 ns
       at ff 3.6 V -40 C)
     - lshift bench, schematic, every corner and vdd 3.6 V with vddd 1.08 V at ss -40 C
       (run 3182b8d); ``make crossings`` with vddd 1.32 and 1.08 V
   * - alpha enables and clr's fall
     - the same after p2 falls, before p1 rises
     - lshift bench (as above)
   * - clr after rst_n rises
     - falls at the second fall of phi2
     - ``rtl/bl_coef.sv``; logic and lshift benches

A host that changes ld on a clk edge changes it about 5.5 ns before a phase falls (3.7 ns at
ff 3.6 V -40 C, clock bench). The constraints do not cover that: change ld early in phi1.

Codes and largest input
-----------------------

Code -64 puts a pole on the unit circle at z = -1, where the core rings at fs/2, so the
register loads it as -63. The inner state grows toward beta = -1 and with alpha near 1, so the
largest input that keeps every node within vref +- 0.8 V falls with the code. The table of
every code, ``doc/code_table.rst``, comes from the real-number model at tt (``model/``,
``doc/model.rst``) with the parameters of a model bench run, and gives each code's centre,
bandwidth and largest input. A few of its rows at alpha 12:

.. list-table:: From the model at tt (doc/code_table.rst)
   :header-rows: 1

   * - beta code
     - centre (kHz)
     - centre error (%)
     - largest input (mV)
   * - -63
     - 470.06
     - -0.374
     - 7.1
   * - -32
     - 333.07
     - -0.078
     - 66.5
   * - 0
     - 250.02
     - +0.010
     - 115.3
   * - 48
     - 115.12
     - +0.084
     - 115.4
   * - 63
     - 28.19
     - +0.070
     - 115.4

.. figure:: plots/code_table.png

   Centre error of every beta code at alpha 12 and bandwidth error of every alpha code at
   beta 0, with each code's largest input: the model at tt (``doc/code_table.rst``), and
   the codes of the transistor sweep (``runs/sweeps.txt``, schematic with the extracted beta
   stage). Made by ``make plots`` (``doc/plots/code_table.tcl``).

The model leaves out offsets; at the top codes the stages sit up to 0.2 V from vref with no
input (``doc/design.rst``, Offset storage), and that comes off the swing.

The transistor sweep (``make sweeps``, ``runs/sweeps.toml``; results in ``runs/sweeps.txt``)
ran at tt on commit 9d7390a: 38 impulse runs, every 8th beta code, code -63 and codes +57 to
+63 at alpha 12, and every alpha code at beta 0, each with an input sample of half the
code's largest input or 100 mV, whichever is less, and its quiet stretch and length from the
code's poles (6,107 clocks; 1 h 49 min, with up to six other runs on the eight cores).
Every impulse run finished. Over the
beta codes the centre error was -0.33 to +0.57 % (+0.57 % at +63, +0.44 % at +61) and the
bandwidth error -0.57 to +1.53 %, and +3.99 % at code -63 (+0.86 % in the model). Over the
alpha codes the bandwidth error was -0.15 to +2.35 % (+2.35 % at alpha 15, +4.4 % in the
model) and the centre error -0.08 to +0.41 %, except at alpha 0, where the band spans half of
the Nyquist range and the peak is flat: +1.31 %. The bandpass gain at w0 stayed within
-0.33 dB (alpha 15) and +0.003 dB, and the largest OTA excursion was 0.309 V (S, code +63).
These runs took the top-code bench body at reltol 1e-4; it now runs at 1e-5, since at the top
codes that setting moved the centre by up to 1.3 points (``doc/design.rst``, Clock), so the
figures of codes +57 to +63 here carry that spread.

The carrier at beta -32, alpha 15 at its largest input (15.5 mV at 333.3 kHz, where the
model puts Q at vref +- 0.8 V) did not finish: the run stopped on its time step at each of
the four maximum steps, the last two at 177.566 and 246.566 us, each 47 ns into phi2, as the
tone approached its full size (after 137 and 206 clocks of the tone), and the row
``sweep_carrier_gain`` stays unmeasured (``signoff/pending``, key ``sweeps``). The same run
at 0.75 of that input (11.6 mV, ``signoff sim runs/sweeps.toml sweep`` in a copy whose list
holds only this line) finished: bandpass gain at the tone -0.30 dB, largest excursion 0.672 V
at Q, where the model puts Q at 0.60 V. The full input ran through at reltol 1e-5 (the same
copy with that option in the tone body, which ``benches/tone.sp`` now holds): bandpass gain
at the tone -0.32 dB, within the row's 0.5 dB, but Q's largest excursion was 0.875 V. So at
this code Q swings about 12 % more than the model says, and the model's largest input takes
Q past vref + 0.8 V. Scaled from these runs, Q reaches 0.8 V at about 13.8 mV, so until the
table's largest input covers it, keep the carrier at code -32, alpha 15 below that.

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate: kT/C of every sampling
capacitor and a bound for the switches by hand, and each OTA's noise from ``.noise`` with the
kit's devices, carried to the outputs through the ideal lattice (``doc/noise.rst``, made by
``make noise``, schematic, tt). At beta 0, alpha 12 it gives 395 uV rms at vband and 281 uV
rms at vnotch, 46.2 and 49.2 dB below the plan's largest input there, 114 mV (the model's is 114.7 mV).

Measured figures
----------------

The main figures are in the table at the top of this page, and each corner's figure of every
sign-off row is in the README's results table, which names the run that made them. The whole
IP with its register, the top bench that ``make demo`` runs at tt (``runs/top.toml``), gave
16.89 dB of carrier selection and 1.666 mW from vdd and vddd together (one ``signoff sim`` run
of the top deck on commit 678a29b, schematic with the extracted beta stage); the register and
the shifters add about 6 uW to the core's 1.660 mW. The measured codes are beta -32, 0 and 48
at alpha 12, beta 0 at alpha 8 and 15, and the top code +63 at alpha 12 at every corner and
over six mismatch samples (topcode bench: every OTA output within vref +- 0.8 V, centre within
1 %; run 3182b8d: centre +0.29, +0.25 and +0.38 % at tt, slow_cold and fast_hot, -0.11 to
+0.84 % over the samples, largest excursion 0.289 to 0.337 V). Codes +56, +61 and -63 are run by ``make topcode-codes`` (``runs/topcode_codes.txt``,
commit 23d827c, before S and Q took bl_ota_hg, schematic with the extracted beta stage, reltol 1e-5, outside CI): at tt,
slow_cold and fast_hot the largest OTA excursion was 0.233, 0.216 and 0.257 V at +56, 0.194,
0.180 and 0.218 V at +61 and 0.125, 0.160 and 0.123 V at -63 (at its table input), and the
centre error +0.11, +0.05 and +0.09 %, +0.31, +0.19 and +0.31 %, and -0.36, -0.44 and
-0.38 %.

At code -63 (and near it) the lattice's two poles sit close together near z = -0.86, so the
state that the outer section holds when clr falls comes back in G and Q some five times
larger, at fs/2, before it decays: released 2 us after the clock starts, q reached 0.56 V at
tt. Keep rst_n low for about ten samples after the clock starts, so that the outer section has
rung down from the power-up before Q starts (``doc/failures/code-m63-inner-oscillation.rst``).
With clr released at 12 clocks, code -63 at alpha 12 ran at every corner (topcode bench with
the extracted beta stage, runs named in that note): largest excursion 0.138,
0.179 and 0.119 V and centre error -0.27, -0.47 and -0.58 % at tt, slow_cold and fast_hot.

.. figure:: plots/response_tt.png

   Bandpass and notch magnitude at tt, alpha 12/16, beta -32, 0 and 48: the DTFT of the
   transistor impulse responses (80 samples) of the lattice bench in the clean-clone run of
   commit 3182b8d (schematic, G extracted), with the ideal transfer of each code as dots.
   Made by ``doc/plots/response.tcl`` (``make plots``) from that run's folder.
