benlat design
=============

The filter is the one-multiplier lattice of "Programmable switched-capacitor filter with
centre frequency and 3 dB bandwidth independently tunable" (M.Sc. dissertation,
COPPE/UFRJ, 2013), chapter III. Its inner section is rewritten with gamma = 1 - beta, so
that the beta multiplier is a single array of always-positive weight:

::

   g  = gamma (p - q)        q+ = q + g        s2 = 2q - p + g          inner section
   v2 = x + alpha (x - s2)   notch = (v2 + s2)/2   bandpass = (2x - v2 - s2)/2
   p is v2 of the previous sample

Every coefficient is one capacitor ratio used once. A ratio error then moves w0 or wb but
keeps abs(A) = 1, and only the unit-weight additions set the notch depth.

Stages and phases
-----------------

Each sample n is phi1 then phi2. A reset stage is valid in one phase and has its feedback
cap shorted in the other. A branch sampled in the other phase adds; one sampled in its own
phase subtracts. The input x is sampled once, at the end of phi1, by three caps on one
bottom-plate edge (the early phase p1e opens their top-plate switches first).

.. list-table::
   :header-rows: 1

   * - stage
     - cell
     - valid
     - computes
     - caps (unit)
   * - D
     - bl_delay
     - phi1
     - p = v2[n-1]
     - 1 over 1 (150 fF)
   * - I
     - bl_neg
     - phi1
     - -p
     - 1 over 1 (150 fF)
   * - G
     - bl_beta
     - phi1
     - g/2
     - 64 gamma of 128 (5.2 fF)
   * - Q
     - bl_integ
     - updates in phi2
     - q+ = q + g
     - 2 over 1 (600 fF)
   * - S
     - bl_sum
     - phi2
     - 2q + g - p
     - 2, 2 and 1 over 1 (600 fF)
   * - V
     - bl_alpha
     - phi2
     - x + alpha (x - s2)
     - 16 and 16 alpha of 16 (25 fF)
   * - BP
     - bl_bpout
     - phi2
     - (2x - v2 - s2)/2
     - 2, 1 and 1 over 2 (150 fF)
   * - N
     - bl_nout
     - phi1 of n+1
     - (v2 + s2)/2
     - 1 and 1 over 2 (600 fF)

The weights that set the notch (Q's 2G, S's 2Q and 2G, N's pair) use 400 um2 units, since
each weight is a ratio of two caps with 1%/sqrt(um2) of mismatch each. G's units only move
the centre, so they are 5.2 fF and keep V's load near 1.6 pF.

G's array keeps its top plate on G's summing node, and G's reset switch opens on the early
line p2e at the end of phi2, ahead of the bus from V, so that the array holds V as it stands
at the end of the phase. From then on the charge on that node is fixed with G's offset and
the switch's charge in it. Q takes g's level while G is still in reset (its top plate leaves
Q's summing node at p2r's fall) and g's phi1 level, so G's offset sits in both and cancels;
a dummy switch of half the reset's width on the same node, on p2b, takes the reset's channel
charge back (section Offset storage).

Codes are static levels. A gamma group is on for a low bit b0..b5 and for a high b6, so
gamma*64 = 64 - code and the inversions (`bl_inv`) are the only decode. A disabled group's
plates sit at vref through a single NMOS; one clocked pair of transmission gates per array
feeds the enabled groups.

Switches on vref and on summing nodes are single NMOS devices; switches that carry a signal
are transmission gates (`bl_tg`, 1.2 to 1.9 kOhm over 0.7 to 2.6 V at every corner). Reset
switches are 4 um wide: at 2 um their resistance and the summing node's gate capacitance cost
the beta stage 7 degrees of phase margin in its reset phase.

Offset storage
--------------

At the top codes (+51 to +63, the carriers of 28 to 103 kHz) gamma is 1/64 to 13/64 and the
inner loop's DC gain is about 2/gamma. A constant error e that Q integrates each clock,
referred to G's output where Q's 2G branch reads it, settles the loop at q - p = 2e/gamma,
and S carries about 146 e at code +63. With the 100 mV impulse already taking S about 0.17 V
from vref there, e must stay under 4 mV at every corner. Each of the usual sources exceeds
that alone: bl_ota's input offset from the kit's mismatch is 2.9 mV rms (24 draws, 6.5 mV at
worst; unity-gain operating points, tt, seeds 1 to 6), and a 4 um reset switch releases
3.6 fC per micrometre of width at mid-rail (a lone hv NMOS opening between two 1 pF caps:
3.6 fC at tt, 4.3 fC at fast_hot, 3.0 fC at slow_cold; a PMOS of 1 um releases 1.9, 2.4 and
1.4 fC of the other sign). So G and Q each keep their offset and their switches' charge out
of what Q integrates.

**G.** The gamma array C_G = (64 - code) units of 5.15 fF stays on G's summing node x, over
the 128-unit feedback cap C_F. G resets through phi2, on p2e. While the reset is closed,
x = g = x0 = vref + v_G (G's offset). When it opens at p2e's fall, the end of phi2, the charge
on x is fixed with the array's bottom plates at V as it stands at the end of the phase and the
switch's charge d on x; from then on, with x held at x0,

::

   g1 = g in phi1   = x0 - d/C_F + (gamma/2) (p - q)      p: V at the end of phi2
   g0 = g in reset  = x0
   g1 - g0 = (gamma/2) (p - q) - d/C_F

Q takes g0 while G is still in reset (its top plate leaves its summing node at p2r's fall,
some 290 ns before p2e falls at tt) and g1 at the end of phi1, so G's offset leaves the
difference. The reset's charge does not: d/C_F is 10.9 mV at tt and 13.0 mV at fast_hot by
the figure above, and with the 4 um reset alone the core drove S to 1.23 V at code +63 and
kept rising (``doc/failures/bl_beta-reset-charge-integrated.rst``). So a dummy NMOS of half
the reset's width, drain and source on x, turns on at p2b's rise, a few ns after the reset
opens, and takes the channel charge that the reset left on x back, before Q's sample of g1.
Its overlap capacitance on both sides also cancels the reset's clock feedthrough. G's bus
switches open after x is fixed (p2 after p2e) and after Q's and S's samples (p1 after p1e),
so their charge reaches neither. S reads g1 itself, which carries x0 - d/C_F as an offset
of S's 2G branch: an offset at S is not integrated and the loop only carries it through.

An earlier plan opened G's reset early in phi2 (p2r) and let Q take g's level after it;
then g1 holds V at the reset's opening rather than at the end of phi2, and the lattice
broke on V's settling (``doc/failures/bl_beta-reset-before-v-settles.rst``).

**Q.** The offset-compensated Q is an integrator with a held output after Temes and Enz,
"Circuit techniques for reducing the effects of op-amp imperfections: autozeroing,
correlated double sampling, and chopper stabilization", the section on switched-capacitor
integrators. Its OTA's input n is not the summing node: a cap C_S (600 fF) lies between n
and the summing node x. C_F (600 fF) has one plate on q and the other, f, on x in phi2 and on
n in phi1. The 2G branch C_I (two 600 fF units) has its bottom plate on g in both phases and
its top plate t on vref in phi1 and on x from phi2's start to p2r's fall, while G is in
reset.

::

   phi1:  x = vref, f on n, t = vref   loop q - C_F - n holds n = vref + v_Q, C_S takes v_Q
          q1 = q2[n-1] + v_Q            t keeps C_I (vref - g1) when p1e falls
   phi2:  f on x, t on x, n isolated    x = n - v_Q = vref, a virtual ground at vref itself
          C_F (q2 - q2[n-1]) = C_I (g1 - g0)
          q2 = q2[n-1] + 2 (g1 - g0) = q2[n-1] + gamma (p - q1)

so q1 advances as q1 + gamma (p - q1), the lattice's q+ = q + g, for q = q1, which is what
G's bus and S read. Q's offset appears once in q1, as a constant that every reader of q sees
alike, and is never integrated. With finite gain A, x sits (q2 - q1)/A from vref in phi2, so
the finite-gain error follows the step of q in a clock rather than q itself.

Every switch of Q sits at mid-rail and is an NMOS and PMOS pair on a phase line and its
complement, the PMOS 1.7 times as wide, so that the two channel charges cancel. The charge
that the pair onto n leaves there stays on C_S through phi2 and shifts x by that charge over
C_S, a shift that the 2G branch integrates, so that pair is 2 and 3.4 um; the pair from x to vref
is 0.5 and 0.85 um, since all its charge on x is integrated. With NMOS switches alone Q
integrated 14 mV a clock at tt (``doc/failures/bl_integ-switch-charge.rst``).

.. list-table:: Switches and lines of Q
   :header-rows: 1

   * - switch
     - nodes
     - line
     - NMOS / PMOS (um)
   * - feedback cap onto x
     - f, x
     - p2
     - 4 / 6.8
   * - feedback cap onto n
     - f, n
     - p1
     - 2 / 3.4
   * - x to vref
     - x, vref
     - p1
     - 0.5 / 0.85
   * - top plate to vref
     - t, vref
     - p1e
     - 2 / 3.4
   * - top plate to x
     - t, x
     - p2r
     - 2 / 3.4

Q's top plate leaves x on p2r's fall (191 ns into phi2 at tt, 244 ns at slow_cold, 145 ns at
fast_hot; clock bench), which follows the OTA currents, so Q's step has settled by then at
every corner, and which comes some 240 to 340 ns before G's reset opens on p2e's fall. The
clock generator gives p2r and its complement p2rb from one delay (``bl_clkgen_reset``).

.. list-table:: Constant errors that Q integrates, referred to G's output
   :header-rows: 1

   * - source
     - size (tt / fast_hot)
     - with offset storage
   * - G's offset
     - 2.9 mV rms, 6.5 mV worst of 24 draws
     - in g1 and g0 alike: 0
   * - G's reset switch (4 um) on x
     - 10.9 / 13.0 mV (estimate), 11.0 / 14.2 mV (block run)
     - taken back by the dummy switch on p2b
   * - G's bus switches
     - open after x is fixed and after Q's samples
     - 0
   * - Q's offset
     - 2.9 mV rms, 6.5 mV worst
     - stored on C_S; (q2 - q1)/A remains, under 1 uV at the DC state
   * - Q's switches, NMOS alone
     - 14.0 / 18.3 mV (block run)
     - not used
   * - Q's switches as pairs
     - +0.16 / -0.43 mV (block run; +0.49 mV at slow_cold)
     - as measured
   * - all, in the whole core at code +63
     - 1.31 / 0.95 mV (topcode runs below)
     - within the 4 mV budget

The block run holds G and Q with the clock generator, S's 2G and 2Q branches as loads, and V
from a stiff source at vref, at code 0 (schematic). In the whole core, e = gamma (q1 - V)/2
once the loop has settled with zero input.

.. list-table:: The core with the offset-compensated Q, G's reset on p2e and its dummy on p2b (``signoff sim signoff/benlat.toml topcode`` and ``lattice``, schematic G)
   :header-rows: 1

   * - run
     - figures
   * - topcode, code +63, tt (146 clocks)
     - swing 0.270 V (S), centre -0.14 %; zero-input levels (mV) D -115.5, I +129.7, G -4.0,
       Q +30.1, S +188.8, V -140.1, BP -17.4, N +27.3; q1 - V = 168 mV, e = 1.31 mV
   * - topcode, code +63, fast_hot (146 clocks)
     - swing 0.226 V (S), centre -0.63 %; zero-input levels (mV) D -65.9, I +83.1, G -3.7,
       Q +25.1, S +132.2, V -96.6, BP -8.5, N +21.1; e = 0.95 mV
   * - lattice, beta 0, alpha 12, tt
     - centre -0.075 %, bandwidth +0.92 %, bandpass gain -0.07 dB, notch 42.5 dB
   * - lattice, beta 48, alpha 12, tt
     - centre -0.041 %, bandwidth +0.92 %, bandpass gain -0.08 dB

Without the dummy, with the extracted G, the same topcode run at tt took S to 1.23 V at 24 us
and still rising (the run then stopped on its time step). S's zero-input level barely moved
with the mismatch seeds in earlier runs, so the 1.3 mV that the core integrates at tt is not
an offset but comes from the core's own timing or loads (the block run with V from a source
gave 0.16 mV); it takes about a third of the 4 mV budget.

With the extracted G and its dummy, code +63 over the six mismatch samples at tt
(``signoff sim signoff/benlat.toml topcode --corner tt``, 130-clock runs) read swings of
0.277, 0.269, 0.260, 0.243, 0.241 and 0.280 V, each at S, and centre errors of -0.19, -0.44,
-0.94, -0.04, +0.29 and -0.18 %; S sat 159 to 199 mV from vref with zero input. Seed 3's
-0.94 % is the closest any top-code run came to the 1 % limit. Code +63 runs in CI at every
corner and mismatch sample; codes +56, +61 and -63 run at the three corners by
``make topcode-codes`` (``runs/topcode_codes.txt``), and all four ran at ss, 3.0 V, 105 C by
``make crossings-topcode`` (``runs/crossings_topcode.txt``: +56 -0.13 %, +61 -0.06 %, +63
-0.26 %, -63 -0.38 %, largest excursion 0.224 V). At code -63 the state that clr's release
finds in V comes back in G and Q some five times larger, swinging at fs/2 as the exact lattice
does, and the runs with clr released at 3 clocks stopped on their time step in Q's largest
steps; the topcode bench now releases clr at 12 clocks for that code
(``doc/failures/code-m63-inner-oscillation.rst``).

Attempts on the way, each a whole-core run at tt with the extracted or schematic G:

.. list-table::
   :header-rows: 1

   * - circuit
     - figures
   * - G reset on p2r (191 ns), first Q (g against vref)
     - lattice broke: beta -32 bandwidth +31.9 %, notch 14.1 dB
   * - G reset on p2r (191 ns), a first offset-compensated Q
     - beta -32 bandwidth +20.6 %
   * - G reset on a later p2r (293 ns), offset-compensated Q taking g after the reset
     - beta -32 bandwidth +2.8 %; beta 0 notch 36.0 dB; code +63 swing 0.271 V
   * - the same at 352 ns
     - beta 0 bandwidth +0.96 %, notch 40.6 dB; leaves G under 150 ns to settle
   * - G reset on p2e, Q taking g's reset level on p2r, no dummy (extracted G)
     - code +63: S at 1.23 V and rising
   * - the same with a 1 um reset and no dummy (extracted G)
     - the drawn reset's drain missed g's via at 1 um and G's output sat at +190 mV (LVS of
       that layout: port g lacks a source/drain); not pursued
   * - G reset on p2e with the dummy on p2b, Q on p2r (the circuit above)
     - as in the table above

OTA and bias
------------

`bl_ota` is an NMOS-input folded cascode with a low-voltage cascode mirror, about 58 uA at
tt, with 0.25 pF at its output. The reset phase is its worst loop (unity feedback, only wire
load), which is where the phase margin is read. In that phase D, I, S and V drive nothing but
wire and open switches, and with 0.25 pF alone their crossover rises to 100 to 170 MHz, where
the fold and mirror poles and the reset switch against the input pair's gate take too much
phase. The core therefore hangs another 0.25 pF (a 13 um cap_cmim) on each of those four
outputs, which gives D's reset loop, the worst, 70.6 deg at tt and 67.1 deg at ff 3.6 V
-40 C (``signoff sim`` of the ota bench, schematic). G keeps the drawn OTA alone: its reset loop carries the whole
gamma array on its summing node and has 75 to 78 deg. Q's and the output stages' loops carry
their loads in both phases.

The ota bench (``benches/ota.tcl``) breaks each loop at the OTA's inverting input and reads
it twice, once with a voltage injected in series and once with a current injected at the
break, and takes T = (Tv Ti - 1)/(Tv + Ti + 2). The voltage ratio alone reads the reset loops
about 10 deg high, because near the crossover the summing node's impedance is a fair fraction
of the gate's. Every fixture has its own bias and supply, so that no injection reaches another
fixture's loop. `bl_bias` is a beta multiplier on a 17 kOhm
rppd with a start-up branch, and it gives the cascode gate voltages. Its current goes as
1/(mu R^2), so the OTAs draw 0.73x of tt at slow_cold and 1.4x at fast_hot. The four bias
lines are decoupled by cap_cmim against clock kickback.

Notch depth
-----------

A ratio error keeps abs(A) = 1, but a finite OTA gain does not: it scales a stage's output
by a little less than its weights say, and the notch at w0 is what is left of 1 + A. The
model traces the nominal depth stage by stage (``make notch-trace``, ``runs/notch_trace.txt``,
from ``model/params_tt.txt``): with every gain at 1e9 it gives 88.0 dB at beta 0, alpha 12,
and with one stage at its own gain and the rest at 1e9, every stage but S and Q leaves 88 dB.
S and Q alone set the depth, and at bl_ota's 72.8 dB they held it near 43 dB at tt and 40 dB
at slow_cold, where bl_ota has 73.0 dB at mid-rail against 75.8 dB at tt. With the stretch
row's 50 dB in view, the trace asks for about 10,000 (80 dB) on both.

S and Q therefore use ``cells/bl_ota_hg.sp``: bl_ota's branch device for device, so the bias
lines, the tail, the fold and mirror poles and the swing stay as they are, with its two output
cascodes gain-boosted. Each booster is a small replica of the diode side's cascode that senses
the output cascode's source, a 1:1 mirror and a load of about 0.6 uA from the bias lines, with
54 fF on the cascode's gate. A booster of the usual kind, an amplifier from the cascode's
source to its gate, has no room at 3.0 V, since fold2 and sink2 sit less than a threshold
from the rails. In S's and Q's fixtures of the ota bench its least gain over the output
levels is 89.1, 90.7 and 89.7 dB at tt, slow_cold and fast_hot, and 82 dB at ff 3.6 V
-40 C, where the output NMOS cascode's avalanche current sets it at vref + 0.8 V. The model
with these gains gives 58.6 dB (62.1 dB with S alone at its gain, 67.2 dB with Q alone).
Longer channels, a recycling folded cascode, a lead network at the output and a first,
faster booster failed on the way (``doc/failures/bl_ota_hg-*.rst``).

Over the six fixed-seed mismatch samples the notch then reads 41.3 to 66.7 dB at slow_cold
and 41.4 to 59.4 dB at fast_hot over the specification's 256 samples (``make notch-corners``
at commit 5d15f74, ``runs/notch_corners.txt``), and the worst, sample 5 at slow_cold, reads
42.18 dB at half the step bound (5 ns). CI's notch bench runs the same samples at tt over 80.

What is left is each mismatch sample's own error. The notch weights use 400 um2 units, whose
mismatch is about 0.05 % a unit, far too small for the spread seen, so the samples' own part
comes from the transistors' draws; which of them was not traced.

Clock
-----

`bl_clkgen` makes the two phases from cross-coupled NOR gates. Each phase has an early line
and a late line, each with its complement, all four driven side by side from the NOR's
output: the early pair through one or two small inverters, the late pair through a late node
that a wide NMOS empties as the phase starts and a starved PMOS charges as it ends. So the
lines rise together, and on the way out the early pair falls about 3 ns ahead of the late
pair, the order that bottom-plate sampling needs. Each complement line lags its true line by
one inverter. The non-overlap is one slow edge in the feedback: the late complement line's
rise starts a starved NMOS emptying a 12 x 12 um cap_cmim, and the other phase's NOR reads
that node, so the gap counts from the late lines' own fall. The stack nodes of the NOR gates
and each NOR's output carry a small cap_cmim for the simulator's sake
(``doc/failures/core-timestep-nan.rst``, ``doc/failures/bl_clkgen-quiet-gap-stop.rst``).

The generator was rebuilt this way to cut the simulator's time points (Time points below).
Its edges, from ``signoff sim signoff/benlat.toml clock`` (schematic, supplies ramped from
zero), against the four-stage generator that the switches' charge cancellations were sized
with:

.. list-table::
   :header-rows: 1

   * - figure, tt / slow_cold / fast_hot
     - four-stage generator
     - this generator
     - window (rows of the clock bench)
   * - non-overlap (ns)
     - 13.1 / 14.1 / 12.3
     - 12.6 / 13.7 / 11.7
     - at least 5; at least 9 at fast_hot
   * - early-to-late fall (ns)
     - 2.93 to 3.04 / 2.99 to 3.12 / 2.87 to 2.97
     - 2.69 to 2.78 / 2.94 to 3.04 / 2.58 to 2.65
     - 2.3 to 3.8
   * - late rise after early rise (ns)
     - 0.35 to 0.46 / 0.37 to 0.49 / 0.34 to 0.45
     - 0.18 to 0.77 over the corners
     - -0.5 to 1.0
   * - p2e's fall to p2b's rise (ns)
     - 2.71 / 2.86 / 2.55
     - 2.39 / 2.72 / 2.19
     - 2.0 to 3.5
   * - p2r against p2rb (ns)
     - 0.06 / 0.07 / 0.06
     - 0.09 / 0.09 / 0.10
     - at most 0.3
   * - p2r high / lead to p2e's fall (ns)
     - 191 / 244 / 145, 292 / 238 / 339
     - 191 / 244 / 145, 293 / 239 / 340
     - at least 60 and 150

The four-stage column comes from the pricing copy of that generator (the clock bench's line
loads, 12 us, one run a corner), this generator's from the clock bench. The fastest crossing,
ff 3.6 V -40 C, sets the gap: 6.66 ns there (make crossings) against 11.7 ns at fast_hot, so the fast_hot row
asks for 9 ns, and the register's constraints take 6.6 ns (``flow/bl_coef.sdc``). The phases
now fall about 5.5 ns after the bench clock's edges (13 ns before) and rise about 19 ns after
them at tt. The generator draws 122.9 uW at tt in the clock bench, against 124.0 uW for the
four-stage one; nearly all of it charges the line loads (``doc/failures/bl_clkgen-power.rst``).

Before and after, at code +63 and alpha 12 (topcode bench, ``signoff sim signoff/benlat.toml
topcode`` with this generator, against the clean-clone run of 9a88c02 with the four-stage one):

.. list-table::
   :header-rows: 1

   * - figure
     - four-stage generator
     - this generator
   * - largest OTA excursion, tt / slow_cold / fast_hot (V)
     - 0.260 / 0.261 / 0.228
     - 0.330 / 0.299 / 0.342
   * - centre error, tt / slow_cold / fast_hot (%)
     - +0.49 / -0.06 / +0.42
     - +0.36 / +0.88 / +0.52
   * - S's level with zero input, tt / slow_cold / fast_hot (mV from vref)
     - +184 / +193 / +140
     - +249 / +227 / +250
   * - over mismatch seeds 1 to 6 at tt: excursion (V), centre (%)
     - 0.248 to 0.276, -0.41 to +0.28
     - 0.295 to 0.339, -0.41 to +0.89

S's level is about 146 times the constant error that Q integrates each clock, so that error
grew from about 1.3 mV to about 1.7 mV at tt and fast_hot, inside the 4 mV budget; the
switches' charge now cancels a little less well. The rows hold, but slow_cold's centre and mismatch
seed 6's (+0.89 %) have about 0.1 points of margin left, against about 0.5 points before, and this figure moved by 0.8 points
when only the simulator's step bound changed. The notch over the six seeds gave 42.7, 45.0, 47.4, 62.7, 38.5
and 41.5 dB (``signoff sim signoff/benlat.toml notch``) against 52.7, 44.2, 48.2, 36.7, 42.3 and 48.7 dB. The seeds do not name the same samples
before and after: the kit's mismatch draws follow the order in which devices are
instantiated, and the generator, instantiated ahead of the stages, now has fewer devices, so
every stage draws other values under the same seed (two transistors in a small deck: the
second one's current moved from 50.037 to 50.007 uA when a device was added ahead of it).

With the KLU solver in the whole-core benches (Time points), the clean-clone run of 1171448
read code +63's centre at +0.67, +0.95 and +0.59 % (tt, slow_cold, fast_hot; excursions
0.326, 0.299 and 0.340 V) and over the mismatch seeds -0.23 to +0.67 % (0.295 to 0.338 V),
where the run of f4e1b1d with Sparse read +0.36, +0.88 and +0.52 % and -0.41 to +0.89 %. The
circuit is the same; only the solver's rounding, and with it the step sequence, changed. So
slow_cold's +0.95 % was 0.05 points inside the 1 % limit, and the simulator alone moved it by
more than that.

We traced that spread to the simulator. The same code +63 run (``signoff sim
signoff/benlat.toml topcode --corner C --samples 0`` in copies of 9d7390a that differ only in
the simulator's settings, schematic with the extracted G) was read in two ways: the DTFT's
peak, as the row reads it, and the exact lattice fitted to the 64 bandpass samples by least
squares, with gamma's scale, alpha, a gain and an offset free (``benches/lattice_fit.tcl``):

.. list-table:: Code +63's centre error against the simulator's settings
   :header-rows: 1

   * - corner, settings
     - DTFT peak (%)
     - fitted lattice (%)
     - residue (uV rms)
   * - slow_cold, reltol 1e-4, 10 ns bound
     - +0.953
     - +0.247
     - 10.8
   * - slow_cold, reltol 1e-4, 2.5 ns
     - -0.327
     - -0.047
     - 7.7
   * - slow_cold, reltol 1e-4, 1.25 ns
     - +0.598
     - +0.307
     - 6.4
   * - slow_cold, reltol 1e-5, 10 ns
     - +0.276
     - +0.240
     - 3.6
   * - tt, reltol 1e-4, 2.5 ns
     - +0.002
     - +0.180
     - 6.3
   * - tt, reltol 1e-5, 10 ns
     - +0.178
     - +0.234
     - 6.5
   * - fast_hot, reltol 1e-4, 2.5 ns
     - -0.427
     - -0.007
     - 10.7
   * - fast_hot, reltol 1e-5, 10 ns
     - +0.473
     - +0.254
     - 10.9

The fitted lattice stays within -0.05 and +0.31 % in every run, while the DTFT's peak moved
by 1.3 points at slow_cold. At code +63 the centre lies at 0.177 rad, 1.8 periods in 64
samples, and the peak follows any slow part of the response: a constant 5 uV on every
bandpass sample (whose first samples are about 12 mV) moves it by 0.1 points. The zero-input
levels were the same in every slow_cold run (S +226.8 to +227.1 mV), so the charge that Q
integrates from the switches did not change; the residue that did is the simulator's charge
error on the response, which the inner loop multiplies by 2/gamma = 128. At reltol 1e-5 it
fell from 10.8 to 3.6 uV at slow_cold, and the peak and the fit agree within 0.04 points.
At fast_hot the residue stays near 11 uV at either setting, so part of it is the circuit's
own there, and the peak reads +0.47 %. The top-code bench body (``benches/topcode.sp``) runs
at reltol 1e-5, which costs about 1.7 times the CPU of a run (166,000 against 81,000 time
points at slow_cold, 30 against 18 minutes with the same load on the machine); the other
benches keep 1e-4, since at their codes the inner loop's gain is 1.3 to 8. The notch over the
six seeds read 43.3, 45.6, 47.4, 68.9, 38.3 and 41.8 dB in the run of 1171448.

The clean-clone run of 48df3c3, the first with the top-code body at 1e-5, read code +63's
centre at +0.18, +0.28 and +0.47 % (tt, slow_cold, fast_hot) and +0.28, +0.29, +0.22, +0.14,
+0.02 and +0.83 % over the six seeds at tt. Seed 6's figure is the sample's own: its fitted
lattice has gamma 1.7 % large and a centre of +0.85 %, with 5.9 uV of residue. At code +63
gamma is one 5.15 fF unit over the 128-unit feedback cap, and a ratio error of 2 % moves the
centre by 1 %, so the top code keeps about 0.2 points against mismatch in that sample; the
binding codes, where gamma is 16 to 96 units, are far less sensitive.

The third line, p2r with its complement p2rb, is Q's sampling line: Q's top plate is on its
summing node while it is high. It rises with phi2 and falls when a PMOS fed from the bias (a
quarter of the bias branch) has ramped a 9 x 9 um cap_cmim past an inverter's threshold, so
its length follows the OTA currents: 191 ns at tt, 244 ns at slow_cold and 145 ns at
fast_hot, 292, 238 and 339 ns before G's reset opens at p2e's fall (clock bench with Q's
top-plate pair as p2r's load, ``signoff sim signoff/benlat.toml clock``, schematic).

Simulation
----------

Runs use ngspice 45 on one thread with ``method=trap reltol=1e-4``; the top-code bench body
takes reltol 1e-5 (Clock). Schematic nets carry
estimated wire loads (the kit's ``cparasitic``), and every MOS has its junction areas and
perimeters. Each bench powers the chip up: every source rises from 0 over 1 us and the run
starts from rest (``uic``), because a DC operating point of the whole core failed at
slow_cold and left the run crawling (``doc/failures/core-operating-point.rst``). A run can
still stop with "Timestep too small" at a clock edge (``doc/failures/core-timestep-gear.rst``
and, for the cause, ``doc/failures/core-timestep-nan.rst``). The benches then run it again from the start with a smaller maximum step (25 ns, then
20.5, 16.5 and 13.5 ns), print a note that says so, and take the figures from the complete
run only.

In an impulse run clr is held to 3 us, the input rises by 100 mV for sample 39 only, and
the samples from the step on are measured: 80 at alpha 12 and in the notch bench, 48 at
alpha 8 and 96 at alpha 15, so the runs are 122, 90 and 138 clocks. The 37 clocks between
clr and the step let the loop's ringing from its reset state to its offset state die away
(``doc/failures/impulse-settle.rst``). The exact biquad cut at those lengths keeps its
centre and bandwidth within 0.005 % and its notch above 95 dB (test ``truncation_floor``).
That is shorter than the specification's 256 clocks, and stays on the open list: about 590
time points a clock with the rebuilt generator, most of them while its lines switch, make a
clock cost 7.4 to 8.8 s of one core with eight runs on eight cores, and CI took 82 minutes
with 21 impulse runs, nine top-code runs and three carrier runs in the clean-clone run of
1171448; the 256-clock runs would add some 3,700 clocks, about 500 CPU-minutes, over an hour
of eight cores (Time points). One 256-clock
run at tt (beta -32, alpha 12; 214 samples read; 25.6 minutes of one core) gave a centre
error of -0.11 % and a bandwidth error of +0.44 %, where its first 80 samples give -0.04 %
and +0.57 %: the tail of the transistor response carries more than the exact biquad's, and
the difference is small against the 1 % and 8 % limits.

The 25 ns bound on the step moves the figures a little. The same 90-clock run at tt (beta 0,
alpha 8, 48 samples), once with a 5 ns and once with a 25 ns bound, gave a centre error of
-0.025 % and +0.023 %, a bandwidth error of +0.38 % and +0.24 %, a bandpass gain of -0.028
and -0.024 dB, and a notch of 51.9 and 53.6 dB. That is the simulator's own spread, and it
is small against every limit; the 5 ns run had 21 % more time points.
The topcode runs are 130 clocks: the input sample at 64 and 64 samples read. At the top
codes the loop rings from clr's state to its offset state (S about 190 mV from vref at code
+63), and a residue of that ringing moves the centre: with the sample placed earlier in the
same tt run of code +63 (the residue added back from its own zero-input stretch), the centre
read +3.2 % with the sample at 45, +0.59 % at 50, +0.01 % at 55 and -0.13 % at 60, against
-0.14 % at 79 (at fast_hot +0.36, -0.54, -0.71, -0.64 against -0.63 %). The exact biquad cut
after 64 samples keeps the centres of codes +56 to +63 within 0.06 % (56 samples: -0.28 % at
+63).
The carrier run is 106 clocks: 40 to settle and 64 read. Its window, its stop and clr's
release follow from the settle count and the window length in ``lib/measure.tcl``.

Time points
~~~~~~~~~~~

Where a clock's time points go. Read off the accepted time points of a run of the generator
alone (the clock bench's line loads, default tolerances, the runner's 10 ns bound, folded on
the period), a clock of the four-stage generator had three clusters: about 275 points at each
bench clock edge and 65 at p2r's fall, and about one point each 10 ns in between (the bound),
some 90 a clock. Two small decks settle what a cluster costs: a pair of line drivers with
their 1 pF loads, driven by an ideal pulse, takes about 45 accepted points an edge, the same
with drivers of half or twice the width and with three pairs switching at once, and some
30 more when a second pair switches 3 ns later. So a clock costs about 90 points plus some
45 for each instant at which lines switch. A clock has at least seven such instants (each
phase's rise, its early and its late fall, and p2r's fall), which puts the floor near 400
points a clock, whatever the depth of the gates in between. The architecture's budget of
200 points a clock for the generator (250 for the core) is below that floor at these
tolerances, and is not met.

The generator rebuilt for depth (Clock above) cuts what lies between those instants. Each
attempt, priced alone with the clock bench's line loads (12 us, rusage over the 10 clocks
after 2 us, one run each, on a machine shared with other simulations, so the CPU seconds
are a rough guide) and in whole-core runs of 30 or 40 clocks (beta -32, 0 or 48, alpha 12):

.. list-table::
   :header-rows: 1

   * - generator
     - points a clock, alone (tt / slow_cold / fast_hot / ff 3.6 V -40 C)
     - CPU s a clock, alone (tt)
     - whole-core runs: points a clock, stops
   * - four-stage chain (the generator before)
     - 700 / 707 / 689 / 720
     - 4.65
     - 714 to 742; one of four stopped in the power-up
   * - NOR, drivers side by side, slow gap ramp into the NOR (first cut)
     - 501 to 553
     - 2.0 to 2.8
     - 529 to 548; one of three stopped in the power-up
   * - the same with the complement lines lagging by an inverter, gap ramp into an inverter
     - 570 / - / - / 584
     - 3.2
     - 555 to 592; 3 of 8 stopped as a phase opened
   * - the same, gap from the late complement line into the NOR
     - 560 / - / - / 584
     - 2.6
     - 2 of 5 stopped as a phase opened
   * - the same, gap of two delay stages
     - 590 / - / - / 609
     - 2.7
     - 576 to 592; 3 of 8 stopped as a phase opened
   * - the same, p2r's timer from the early complement line
     - -
     - -
     - 3 of 7 stopped, two as a phase opened
   * - gap from the late complement line, a cap on each NOR's output (the generator now)
     - 580 / 591 / 556 / 593
     - 2.6
     - 566 to 618 over 15 runs (490 clocks); one stopped in the power-up

The stops and their cause are in ``doc/failures/bl_clkgen-quiet-gap-stop.rst``. The generator
now costs about 580 points a clock against 700, and a whole-core clock about 590 against 715
at tt. CPU time falls further than points, since the generator has fewer devices: a tt run
of 14 clocks alone took 7.1 s a clock with the first cut against 11.5 s with the four-stage
generator beside one other run. In the screens above, with eight runs on the eight cores, a
whole-core clock took 10.1 to 13.0 s against 12.6 to 12.8 s for the four-stage generator
with four runs.

Earlier attempts on the charge tolerance, the step bound and the solver follow.

A whole-core clock costs about 650 accepted time points. They fall in clusters of some ten
points at each switching node, one after another through the clock generator's chains, and
no node owns more than about 4 % of them (a 12-clock run of the generator alone with every
node saved, the fastest-moving node charged with each step). Trapezoidal steps are held by
the charge tolerance, which for the switches' and gates' small charges is
``reltol * chgtol`` = 1e-18 C.

The runs below were made to cut that count. Each is a whole-core run from the power-up
(beta 0 or as named, alpha 12, schematic with wire loads) on one core, read with ngspice's
``rusage all``. Points are accepted time points a clock after the power-up.

.. list-table::
   :header-rows: 1

   * - circuit and settings
     - points a clock
     - stops
   * - first circuit, ``chgtol`` default (1e-14), 14 us at tt
     - 655
     - none in that run (9001 accepted, 3605 rejected, 46690 iterations, 75.6 s)
   * - first circuit, ``chgtol=1e-12``, step bound of 5 ns during the ramp
     - 178
     - 3 of 6 runs of 14 us (tt, slow_cold, fast_hot; beta -32, 0, 48)
   * - the same with caps on the NOR stack nodes
     - 178
     - 1 of 3
   * - reworked generator, ``chgtol=1e-12``
     - 168
     - 5 of 6
   * - reworked generator and 10 fF on every gate output, ``chgtol=1e-12``
     - 178
     - 3 of 3
   * - reworked generator, ``chgtol=3e-13``
     - 278
     - 2 of 3 runs of 45 clocks
   * - reworked generator, ``chgtol=1e-13``
     - 360
     - 2 of 3 runs of 45 clocks
   * - reworked generator with its final reset delay, ``chgtol`` default
     - 655 to 670
     - none in 3 runs of 45 clocks (tt beta 0, fast_hot beta 48, slow_cold beta -32)
   * - the same, ``chgtol=1e-12`` only after the power-up (from 2 us on, by ``stop when``,
       ``delete all``, ``option`` and ``resume``), 10 ns step bound
     - 222 to 226
     - 5 of 7 runs of 12 clocks: tt beta 63 at 10.72 us, slow_cold beta 48 and -32 at 2.774
       and 2.776 us, fast_hot beta 0 twice during the power-up; tt beta 0 and fast_hot beta 48
       ran through
   * - the same with ``xmu=0.3`` (damped trapezoidal steps)
     - -
     - 6 of 6 (tt beta 0 and 63, slow_cold 48 and -32, fast_hot 0 and 48)
   * - the same with ``method=gear`` from 2 us on
     - -
     - 1 of 1 (slow_cold beta 48, at 4.04 us)
   * - ``chgtol=3e-13`` from 2 us on
     - 334
     - none in 1 run (slow_cold beta 48)

Every run with a looser charge tolerance also stopped during the supply ramp unless the step
was bounded there. A looser tolerance lets the step grow into events that the simulator
can't leave once a Newton iterate holds a NaN (``doc/failures/core-timestep-nan.rst``), so
the configurations keep ngspice's default. The reworked generator shares rising edges
between its early and late lines and drops a gate from each line pair, but the reset delay
added for G brings its count back to the first one's. So the budget of 200 points a clock
is not met, and the impulse runs keep their lengths (pending ``impulse_length``).

Switching the charge tolerance only after the power-up (the fourth attempt above) reached the
budget, 222 to 226 points a clock against 718 (a 12-clock tt run: 3,501 accepted and 1,156
rejected points, 48.7 s of one core, against 8,428, 3,213 and 91.1 s), but five of seven runs
stopped, most of them at p2r's fall (0.72 to 0.78 us into a period), where the looser
tolerance lets the step grow along the reset delay's ramp. Damping the trapezoidal steps or
Gear integration after the power-up stopped as well, and ``chgtol=3e-13``, which ran, gives
334 points a clock, over the budget, in the one run made. The configurations keep the
default tolerance.

The step bound: the runner's first maximum step is 10 ns (it was 25 ns). The same 12-clock
run at tt, beta 0, alpha 12, default tolerances, each run once on a machine busy with other
simulations (ngspice ``rusage all``):

.. list-table::
   :header-rows: 1

   * - maximum step
     - accepted points
     - rejected points
     - iterations
     - CPU s
     - points a clock after 2 us
   * - 25 ns
     - 7,976
     - 3,269
     - 41,759
     - 87.7
     - 679
   * - 10 ns
     - 8,428
     - 3,213
     - 42,163
     - 91.1
     - 718

The 10 ns bound costs 4 % more CPU and removes the long step into p2r's fall on which the late
stops of the clean-clone run of 03c4038 fell (``doc/failures/core-timestep-p2r.rst``).

The KLU solver in place of Sparse (``option klu``) gave the same 12-clock run in 8,432
accepted and 3,215 rejected points and 76.4 s of one core, against 91.1 s (the two runs
under different loads from other simulations, so the time is only a rough guide), with vband and
vnotch within 0.13 mV of the Sparse run at every instant; but the clock bench's transient
operating point failed with it at tt, when that bench still began from an operating point, so
the configurations kept Sparse.

With the rebuilt generator, eight 24-clock runs side by side at tt (beta 0, -32, 48 and 63 at
alpha 12, each once with Sparse and once with KLU, default tolerances, ngspice ``rusage all``
after 2 us, the eight cores full; scripts outside the project):

.. list-table::
   :header-rows: 1

   * - solver
     - accepted points a clock
     - rejected points a clock
     - CPU s a clock
     - matrix load s (whole run)
     - matrix factor s (whole run)
   * - Sparse
     - 589 to 593
     - 210 to 212
     - 8.6 to 9.8
     - 169 to 194
     - 25.0 to 27.8
   * - KLU
     - 589 to 593
     - 210 to 211
     - 8.6 to 10.0
     - 171 to 204
     - 18.8 to 23.5

The time points are the same; the factor takes about a quarter less with KLU, but the device
evaluation (matrix load) is some 85 % of the CPU and the spread from the machine's load is
larger than the factor's saving, so KLU saves a few percent at most. The whole-core bench body
(``benches/core_bench.sp``) selects it, as does the top's (``benches/top_bench.sp``); the
clock, OTA, start-up and level-shifter benches keep Sparse. The lattice bench at tt with KLU
(``signoff sim signoff/benlat.toml lattice --corner tt``, same netlists and header as the
clean-clone run of f4e1b1d, which used Sparse) moved its figures by the simulator's own
spread, as a different step bound does (above):

.. list-table::
   :header-rows: 1

   * - figure (tt)
     - Sparse (f4e1b1d, CI)
     - KLU
   * - centre error, beta -32 / 0 / 48
     - -0.099 / -0.015 / -0.007 %
     - -0.175 / -0.031 / -0.019 %
   * - bandwidth error, beta -32 / 0 / 48
     - +0.99 / +1.16 / +0.89 %
     - +0.70 / +0.90 / +1.04 %
   * - bandpass gain, beta -32 / 0 / 48
     - -0.067 / -0.068 / -0.083 dB
     - -0.062 / -0.066 / -0.078 dB
   * - centre shift, alpha 8 to 15
     - 0.162 %
     - 0.121 %
   * - notch, beta 0
     - 43.1 dB
     - 43.3 dB
   * - vband / vnotch offset, beta 0
     - 5.960 / 3.582 mV
     - 5.967 / 3.572 mV

Simulator slots. The benches of a sign-off run start many whole-core runs at once (the three
lattice benches five each, the notch over six seeds one each, and so on), and signoff runs
eight bench commands at once: in the clean-clone run of d8a4ba0 about 20 whole-core runs
shared the eight cores, and a 122-clock lattice run (tt, beta -32, alpha 12) took about
19 minutes of CPU, some 9.5 s a clock (read off ``ps`` during the run). The runs evict each other's working set from the caches.
The runner now holds at most one run a core on the machine (``runner::slot_count``: the cores
that ``nproc`` counts, or ``BENLAT_SLOTS``), across benches and sign-off runs, by slot files
(``runner::take_slot``); a run that waits for a slot starts when one is free. In the
clean-clone run of 9a88c02 the same lattice run took 15.5 minutes of CPU, 7.6 s a clock, with
no other change to its deck, and the whole of ``.ci/run`` took 93.6 minutes and 596 CPU-minutes
(the README's results).

The runs that wait for a slot start longest first across benches, so that a long run that
its bench starts late is not the last to start and the end of the whole run: each bench gives
the runner every run's length in clocks (its stop time over the clock period), and a waiting
run registers that length in the folder ``queue`` inside the slot folder (one file a run:
the bench's process id and start time, the clocks, and the time of registration). A free slot
goes to the longest live registration on the machine, equal lengths in the order of
registration (``runner::waiting``); a registration whose process has ended, or whose process
id now names another process, is stale, ignored and removed. A run of no clocks (the model's
OTA deck, seconds long) takes no slot. The tests ``runner_longest_first_in_a_bench``,
``runner_longest_first_across_benches`` and ``runner_stale_registrations_ignored`` show the
order with the fake simulator.

The clean-clone run of f4e1b1d was the first with that order. Its spec check took 5,784 s;
read off its run folders (each command's folder made and its log last written, each run's
start in ``events.txt`` and its waveform last written), signoff held eight bench commands at
once and started them in the order of the rows that read them: the three lattice corners and
five notch samples at once, then the sixth notch sample, the OTA, carrier, start-up and model
benches, logic and flow, and the project's own rows last (modelgain, lshift, clock, topcode).
The topcode commands began 58 to 78 minutes into the check; the last of them, mismatch
sample 6, ran alone for its last 7 minutes and ended the check. A whole-core clock took 9.0
to 10.6 s of CPU over the runs, and the machine's CPU time (705 minutes) over eight cores is
88 minutes, so the run could not have ended much before 90 minutes however it was ordered.
The top-code rows now come first among the project's own, so the short benches end the run.
In the clean-clone run of 1171448 (the whole-core benches with KLU, nothing else on the
machine) signoff started the topcode commands 47 to 64 minutes into the check, the level
shifters' runs ran beside the last of them, and the spec check took 4,752 s; a whole-core
clock took 7.4 to 8.8 s of one core, and ``.ci/run`` took 82.1 minutes and 598 CPU-minutes.
In the clean-clone run of 48df3c3, with the top-code body at reltol 1e-5, the topcode commands
began 30 to 50 minutes into the check, a whole-core clock took 4.7 to 5.6 s at reltol 1e-4
where the runs had the machine to themselves and 8.9 to 9.7 s at 1e-5, the spec check took
4,195 s, and ``.ci/run`` took 72.1 minutes and 471 CPU-minutes. The machine was faster that
day: the same notch runs took 4.7 to 5.1 s a clock against 7.4 to 8.8 s in 1171448's run.

The same 90-clock run at tt (beta 0, alpha 8, 48 samples, the first G and Q) with the first
and the reworked generator gave 651 and 653 points a clock, and 652 and 688 s of one core
on a machine busy with other runs. Its figures were a centre error of -0.019 % and
-0.047 %, a bandwidth error of +0.26 % and +0.10 %, a bandpass gain of -0.026 and -0.020 dB,
and a notch of 52.7 and 57.2 dB. The reworked generator moves the late line's rising edge,
so the notch moves by more than the step sequence alone moved it.
