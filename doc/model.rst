benlat model
============

``model/bl_model.sv`` is benlat_core as a real-number SystemVerilog model. Each of the
eight stages is its charge equation from the phase plan (``doc/design.rst``), evaluated
once a phase with its OTA's finite DC gain, the part of its step that is left at the end of
the phase, and its capacitor ratios. It runs in Icarus and in Verilator from the same
source, and the model bench compares its bandpass response with a transistor run of the
whole core at the same corner.

Equations
---------

Voltages are taken about vref, for vin and the outputs alike. A stage whose OTA has the DC
gain A and whose feedback cap is the fraction f of all the capacitance on its summing node
reaches k = 1/(1 + 1/(A f)) of its ideal output, and a stage that moves from u towards w in a
phase ends it at w + r (u - w), where r is its settling residue. In sample n:

::

   phi1   p     = k_D v2[n-1]                                  D
          i     = -k_I p                                       I
          g/2   = k_G (C_G(b)/C_F) (v2[n-1] - q)               G
          notch = k_N (v2[n-1] + s2[n-1]) / 2                  N
   phi2   q    <- q + 2 k_Q g/2                                Q
          s2    = k_S (2q + 2 g/2 + i)                         S, from the end of phi1
          v2    = k_V (x + (a/16)(x - s2))                     V
          bp    = k_BP (2x - v2 - s2) / 2                      BP

x is vin at the end of phi1. Each equation also carries its residue as above; a reset stage
starts its phase from zero and Q from its held value. C_G(b) is the capacitance from G's
summing node to the unit that is always on and to every group that the code enables (groups
0 to 5 for a low bit, group 6 for a high bit), and C_F is G's feedback cap. clr holds q at
zero. The outputs change as their phase opens (vband in phi2, vnotch in phi1) and return to
zero when the other phase opens. Offsets and switch charge are not modelled: the benches
take every response less its level before the input sample.

With infinite gains, zero residues and exact unit ratios the model is the lattice itself:
the test ``model_known_biquad`` runs it in Icarus at beta codes -32 and 48 and matches the
difference equation's impulse response to 1e-12.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - source
   * - GAIN_D .. GAIN_N
     - OTA DC gain (V/V) in each stage's position
     - the fixtures of ``benches/ota.sp``, the least of three output levels, as that bench
       reads it
   * - RES_D .. RES_N
     - exp(-t / tau), tau = 1/(2 pi fc)
     - fc: the loop gain's crossover in the same fixture at mid-rail; t: 476 ns a phase, and
       191 ns for Q, whose top plate leaves its summing node at p2r's fall
   * - CG_ONE, CG_0 .. CG_6, CG_FB
     - gamma array and G's feedback cap (fF), wiring included
     - the extracted bl_beta in the netlist that signoff hands over, with cap_cmim's area and
       edge capacitance of the corner
   * - FB_G
     - G's feedback factor
     - the same extraction, plus 20 fF (estimate) of OTA gate on the summing node
   * - FB_D .. FB_N but G
     - feedback factors
     - drawn caps and wire estimates of the schematic cells, fixed in the model
   * - ALPHA_UNIT
     - alpha unit over V's feedback cap
     - 1/16, drawn

Model bench
-----------

``benches/model.tcl`` is a command bench. At one corner it writes and runs, in parallel
through ``lib/runner.tcl``, an OTA deck (the fixtures of ``benches/ota.sp`` with the cells
from the signoff netlist) and the lattice bench's impulse run at beta code -32 and alpha code
12, 40 settling clocks and 80 samples read. It reads the gamma array from the extracted
bl_beta, writes ``bl_model_run.svh`` with the parameters, the codes and the same stimulus, and
runs ``model/bl_model_tb.sv`` in Icarus and in Verilator. A difference between the two beyond
1e-9 (relative) fails the bench. The transistor run's samples are read from its waveform at
the ends of the phases, and the harness writes the model's at the same instants. Both then go
through the same impulse and DTFT code of ``lib/measure.tcl``, and the bench prints the
largest difference of the bandpass magnitude over 0.05 pi to 0.95 pi (2001 points),
``bp_err_db``, and in a note the gain that it took for each OTA. It writes the parameters to
``params.txt`` in its run folder.

The gains that the model takes have rows of their own (``model_gain_d`` .. ``model_gain_n``),
and those rows read a short bench, ``modelgain`` (``tclsh benches/model.tcl gains``): the
same OTA deck through the same netlist, the gamma array from the same extraction, and
``bl_model_tb.sv`` in Icarus and in Verilator on the parameters so obtained, at the same code
and stimulus, which must agree within 1e-9 (relative) or the bench fails. It prints
``gain_d_db`` to ``gain_n_db``, notes the model's centre and bandwidth errors at the code,
and writes ``params.txt``. It runs no whole-core simulation, so a fault on the gains (the
planted ``ota_cascode_bias_model``) is judged without the model bench's 122-clock run. The OTA
deck is seconds long and takes no simulator slot (``lib/runner.tcl``).

The gamma array's inner nets are found by their connections and not by their names: x is the
top plate of the units on g, each group is the net with its number of units on x, and of the
two single units e0 is the one that b0's switch ties to vref. The extraction in a fault copy
of the project named those nets net_... where the project's own build named them x, one and
e0 to e6.

Beta -0.5 puts G at the largest weight of the lattice bench's codes (gamma = 1.5), so the
inner loop's gain and settling errors count most there, and its centre at 0.67 pi leaves
long skirts on both sides. The skirts are where the comparison is hard: the ideal bandpass
is -36.5 dB at 0.05 pi and -26.8 dB at 0.95 pi.

Results at tt
-------------

One run of the model bench at tt (``signoff sim CONFIG model --corner tt`` on the circuit of
commit 5d15f74, the extracted bl_beta and the other cells as schematic) printed:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - bp_err_db
     - 0.106 dB, at 0.063 pi, model below the transistors
   * - gain_d_db .. gain_n_db
     - 72.82 dB for the six bl_ota (75.8 dB at mid-rail), 89.13 dB for S's and Q's bl_ota_hg
   * - Icarus against Verilator
     - identical to the last digit printed (relative difference 0)
   * - gamma of code -32
     - 1.49938 from the extraction, 1.5 drawn

The loop crossovers in the fixtures were 23.4 (D), 15.1 (I), 15.3 (G), 21.4 (Q), 3.81 (S),
6.50 (V), 9.86 (BP) and 12.4 MHz (N), so the largest residue is S's, 1.1e-5: settling is not
what separates the model from the transistors at this corner. The extracted gamma array
carries about 0.31 fF of wiring on each 5.15 fF unit and its feedback cap about the same, so
the ratio stays within 0.04 % of the drawn one.

The same responses, read by the lattice bench's figures and at a few frequencies (dB):

.. list-table::
   :header-rows: 1

   * - 
     - transistors
     - model
     - ideal lattice
   * - centre error
     - -0.124 %
     - -0.060 %
     - 0
   * - bandwidth error
     - +0.028 %
     - +0.198 %
     - 0
   * - bandpass gain
     - +0.005
     - -0.003
     - 0
   * - 0.05 pi
     - -36.51
     - -36.44
     - -36.47
   * - 0.06 pi
     - -34.75
     - -34.85
     - -34.87
   * - 0.30 pi
     - -19.49
     - -19.50
     - -19.52
   * - 0.70 pi
     - -2.05
     - -2.01
     - -1.98
   * - 0.95 pi
     - -26.81
     - -26.79
     - -26.79

What the model lacks is at the low skirt: the transistors' bandpass response sums to -0.0017
(its value at DC), the model's to +0.0003, and at -35 dB that leak is worth 0.1 dB. Charge
injection and the parasitics of the real switches are not in the model. The ideal lattice
itself would stand within 0.13 dB of these transistors, so the row is not hard to meet at
this code.

The code table of the datasheet, ``doc/code_table.rst``, is written from these parameters by
``model/code_table.tcl`` (``model/params_tt.txt``). It runs the model in Icarus for all 128
beta codes at alpha code 12 and all 16 alpha codes at beta code 0, with 512 samples.

The short bench at tt (``signoff sim CONFIG modelgain --corner tt``, same circuit) printed
the same gains, Icarus and Verilator identical (relative difference 0), and the model's
centre error -0.060 %, bandwidth error +0.198 % and bandpass gain -0.003 dB, as in the table
above.

Planted fault
-------------

With ``tests/faults/ota_cascode_bias.patch`` (the NMOS cascode gates of bl_ota on nbias), the
short bench at tt, in a copy of the circuit of commit 5d15f74 with the patch applied, printed
a gain of 44.18 dB for each of the six bl_ota (S's and Q's bl_ota_hg kept 89.13 dB), which
fails the rows on the gains that the model takes (at least 60 dB); Icarus and Verilator
still agreed (difference 0), and the model's own response no longer counted (its notch gain
at DC -87.78 dB). The fault entry names D's gain row.
