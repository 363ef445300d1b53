# benlat

benlat is a programmable switched-capacitor biquad for IHP SG13G2 (sg13_hv MOS, cap_cmim,
rppd) that selects the bioimpedance carrier in a wearable sensor-hub chip. It samples at
1 MHz from a 3.0 to 3.6 V supply over -40 to 105 C. One structurally allpass lattice A(z)
gives both outputs: the notch (1 + A)/2 and the bandpass (1 - A)/2. A signed 7-bit code
beta (steps of 1/64) alone sets the centre, w0 = arccos(beta), and a 4-bit code alpha (steps
of 1/16) alone sets the 3 dB bandwidth, wb = arccos(2 alpha/(1 + alpha^2)). Both
coefficients are ratios of unit capacitors, so the filter is judged against the ideal
transfer of the code. A code register on the kit's 1.2 V standard cells loads both codes
through level shifters.

## Block diagram

```
 rst_n ld bin[6:0] ain[3:0] (1.2 V)
        |
   [bl_coef register, 1.2 V cells] <--- p1, p2 shifted down --- [bl_lshift] <--- p1, p2
        | b[6:0] a[3:0] clr                                                          |
   [bl_lshift up-shifters] --> b6..b0 a3..a0 clr (3.3 V, static between loads)       |
        |                                                                            |
 -------+----------------------------- benlat_core -------------------------------------
                 +---------------------------- s2 ----------------------------+
                 v                                                            |
 vin --+--> [V  alpha stage] --v2--+--> [D delay] --p--> [I negator] --(-p)-+ |
       |   v2 = x + a(x - s2)      |                                        v |
       |                           +--> [G beta stage] --g/2--+-----> [S summer] --s2--+
       |                                 g = gamma(p - q)     |        s2 = 2q + g - p |
       |                                      ^ q             v                        |
       |                                      +------- [Q integrator] q+ = q + g       |
       |                                                                               |
       +--> [BP output] (2x - v2 - s2)/2 --> vband      v2, s2 --> [N output] (v2 + s2)/2 --> vnotch

 bl_bias: constant-gm on rppd with start-up  -> nbias pbias ncas pcas (all eight OTAs)
 bl_clkgen: cross-coupled NOR, non-overlap  -> p1 p1e p2 p2e and complements (all switches),
            and p2r/p2rb, Q's sampling line from a bias-tracking delay
```

Each stage is one single-ended folded-cascode OTA with its transmission gates (`bl_tg`) and
caps: `bl_ota`, or for S and Q, whose gain sets the notch's depth, `bl_ota_hg`, the same OTA
with its two output cascodes gain-boosted. D, I, S and V carry 0.25 pF more on their outputs
for their reset loops' phase margin. gamma = 1 - beta is one 128-unit common-centroid array (`bl_cbeta`) over
a 128-unit feedback cap, and alpha is a 16-unit array (`bl_calpha`). G (`bl_beta`) is drawn
in Magic (`layout/bl_beta.tcl`, `doc/layout.rst`) and every whole-core run simulates its
extraction. G keeps its array on its summing node and resets through phi2; Q is an
offset-compensated integrator that takes g's reset level and its phi1 level, so that G's and
Q's offsets cancel, and a dummy switch in G takes its reset's charge back (`doc/design.rst`,
Offset storage). The register `bl_coef` (`rtl/bl_coef.sv`, `doc/logic.rst`) loads beta on
p1's fall and alpha on p2's fall, so no array sees two codes in one sample; its gate netlist
comes from the kit's stock OpenROAD flow, and the shifters are transistors
(`cells/bl_lshift.sp`, `doc/lshift.rst`). A real-number SystemVerilog model (`model/`,
`doc/model.rst`) runs in Icarus and Verilator with parameters from block runs, and gives the
datasheet's table of every code.

![The drawn beta stage: OTA and switches on the left, the gamma array and its feedback cap
in common centroid with a ring of dummies on the right, code switches below](doc/plots/bl_beta_layout.png)

## Results

Figures from `.ci/run` on a clean clone of commit 3182b8d with an empty HOME, started at 06:26
on this machine of 8 cores: it took 119.1 minutes (GNU time: 1:59:07 wall, 636 CPU-minutes)
and ended with `SIGNOFF PASS` for both `signoff/benlat.toml` (50 of 50 rows, 4 of 4 planted
faults caught) and `signoff/bl_beta.toml`. The machine was not free: for its first 25 to 40
minutes the twelve whole-core runs of `make notch-corners` held the simulator slots, so CI's
whole-core runs started 15 to 42 minutes late and its top-code runs last; no run of CI on a
free machine has been timed since (72.1 minutes for 48df3c3). Every whole-core run simulates
the extracted G (`bl_beta`, drawn) and the other blocks as schematics with estimated wire loads;
rows marked (model) come from the real-number model, (RTL) from RTL or gate-level simulation.
Limits are the specification's unless marked.

| figure (bench) | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| centre error, beta -32/0/48 (lattice) | within 1% | -0.12 / -0.04 / +0.09% | -0.11 / -0.05 / +0.03% | -0.13 / -0.05 / +0.11% |
| bandwidth error (lattice) | within 8% | +0.03 / +0.26 / +0.52% | +0.44 / +0.34 / +0.72% | +0.00 / +0.44 / +0.63% |
| bandwidth spread (lattice) | at most 5% | 0.49% | 0.38% | 0.63% |
| centre shift, alpha 8 to 15 (lattice) | at most 0.5% | 0.117% | 0.033% | 0.002% |
| bandpass gain at w0 (lattice) | within 0.5 dB | +0.01 / -0.01 / -0.04 dB | +0.01 / -0.01 / -0.05 dB | +0.00 / -0.02 / -0.05 dB |
| notch depth (lattice) | at least 35 dB | 60.8 dB | 63.8 dB | 57.3 dB |
| notch depth, mismatch seeds 1 to 6 (notch, 80 samples) | at least 35 dB | 42.5, 54.4, 42.9, 59.5, 43.3, 52.8 dB | - | - |
| the same over 256 samples (`make notch-corners` at 5d15f74, outside CI) | at least 35 dB | - | 42.9, 49.7, 44.2, 66.7, 41.3, 50.9 dB (sample 5: 42.2 dB at a 5 ns step bound) | 45.2, 50.6, 41.4, 59.4, 47.0, 49.2 dB |
| the specification's stretch row over seeds 1 to 6 (notch) | at least 50 dB (stretch) | not met: 3 of 6 seeds reach 50 dB (`signoff/pending`) | - | - |
| output offsets from vref, beta 0 (lattice): vband / vnotch | none | +5.96 / +3.54 mV | +4.66 / +2.73 mV | +7.72 / +4.27 mV |
| carrier selection (carrier, the core) | at least 15 dB | 16.94 dB | 16.92 dB | 16.94 dB |
| supply power (carrier, the core) | at most 2.1 mW at tt | 1.67 mW | 1.12 mW (no limit there) | 2.55 mW (no limit there) |
| code +63: largest OTA excursion / centre error (topcode, reltol 1e-5) | 0.8 V / within 1% | 0.316 V / +0.29% | 0.289 V / +0.25% | 0.329 V / +0.38% |
| code +63 over mismatch seeds 1 to 6 (topcode, reltol 1e-5) | 0.8 V / within 1% | 0.297 to 0.337 V / -0.11 to +0.84% | - | - |
| code +63, vband / vnotch with zero input (topcode) | none | -24.7 / +34.2 mV | -23.6 / +31.0 mV | -23.5 / +35.5 mV |
| OTA DC gain, least of the six bl_ota / of S's and Q's bl_ota_hg (ota) | 60 dB | 72.8 / 89.1 dB | 69.4 / 90.7 dB | 72.6 / 89.7 dB |
| OTA phase margin, least of the eight loops, both injections (ota) | 60 deg | 70.6 deg (D, I) | 72.4 deg (D, I) | 67.8 deg (D, I) |
| D's reset loop at ff 3.6 V -40 C (ota; the project's row) | 60 deg | - | - | 67.1 deg |
| start-up, 1 us and 1 ms ramps (startup) | at most 20 us | 0.32 / 0.00 us | 0.44 / 0.00 us | 0.22 / 0.00 us |
| clock non-overlap / duty (clock; the project's rows, 9 ns at fast_hot) | 5 ns / 45 to 55% | 12.6 ns / 48.5% | 13.7 ns / 48.4% | 11.7 ns / 48.6% |
| early-to-late fall / late rise after early rise / p2e's fall to p2b's rise (clock; the project's windows) | 2.3 to 3.8 / -0.5 to 1.0 / 2.0 to 3.5 ns | 2.69 to 2.78 / 0.39 to 0.56 / 2.39 ns | 2.94 to 3.04 / 0.60 to 0.77 / 2.72 ns | 2.58 to 2.65 / 0.18 to 0.35 / 2.19 ns |
| p2r high / lead to p2e's fall / skew to p2rb (clock; the project's rows) | 60 / 150 / 0.3 ns | 191 / 293 / 0.09 ns | 244 / 239 / 0.09 ns | 145 / 340 / 0.10 ns |
| model against transistors, bandpass 0.05 pi to 0.95 pi (model) | at most 0.5 dB | 0.11 dB (model) | - | - |
| OTA gains that the model takes (modelgain; the project's rows) | 60 dB | 72.8 dB, S and Q 89.1 dB | - | - |
| level shifters: enables wrong / least margin / largest delay (lshift; the project's rows) | 0 / 2 ns / 10 ns | 0 / 8.73 / 5.10 ns | 0 / 7.00 / 5.78 ns, over vdd 3.0 and 3.6 V with vddd 1.08 V | 0 / 7.95 / 4.79 ns |
| logic bench failures / unknowns after reset (logic, RTL) | 0 / 0 | 0 / 0 | - | - |
| flow: violations / slack at slow / fast with 5% derate (flow) | 0 / 0 ns / 0 ns | 0 / +0.369 ns / +0.096 ns | - | - |
| the IP with its register: carrier selection / power of vdd and vddd (top, `make demo`, outside CI) | 15 dB / 2.1 mW | 16.89 dB / 1.665 mW (`make demo` at commit 4189acb, before S and Q took bl_ota_hg) | - | - |
| beta stage, drawn and extracted (stage, `signoff/bl_beta.toml`) | 60 dB / 60 deg | 77.4 dB / 93.6 deg | 75.1 dB / 94.8 deg | 78.0 dB / 92.1 deg |
| bl_beta DRC, LVS, own LU.b and wide-metal check | 0, match, 0, 0 | 0 errors, match, 0, 0 | - | - |

The beta stage's figures are from the extracted layout (`signoff/bl_beta.toml` in the same
run). The top bench's figures come from one `make demo` run at tt (commit 4189acb), 59 minutes
of one core, before S and Q took bl_ota_hg and D, I, S and V their output caps; it has not been
run since.

Against the clean-clone run of 48df3c3 (the README's results before), two changes to the
circuit moved the figures. D, I, S and V carry 0.25 pF more on their outputs, and the ota bench
now reads each loop with both a voltage and a current injected: the voltage alone had read the
reset loops about 10 deg high, and with the right reading and without the caps D's reset loop
had 55.2 deg at fast_hot and 54.0 deg at ff 3.6 V -40 C (`doc/failures/bl_ota-reset-margin-voltage-break.rst`).
S and Q use the gain-boosted bl_ota_hg, which moved the lattice's notch from 40 to 44 dB to 57
to 64 dB and the worst mismatch sample at slow_cold over 256 samples from 35.6 dB to 41.3 dB
(`doc/failures/notch-mismatch-slow-cold.rst`). The seeds now draw other samples, since the draws
follow the order of instantiation. The impulse runs are 122, 90 and 138 clocks in CI, not the
specification's 256 (pending `impulse_length`); `make notch-corners` runs the notch's samples
over 256 at slow_cold and fast_hot.

![Bandpass and notch at tt, alpha 12/16: transistor impulse runs of the clean-clone run of
commit 3182b8d, and the ideal transfer of each code](doc/plots/response_tt.png)

Open items, each with its reason, are in `signoff/pending`: the notch's stretch row over
mismatch, the top codes +56, +61 and -63 outside CI (`make topcode-codes`, run at 23d827c and
met at every corner, before S and Q took bl_ota_hg), the shortened impulse runs, the datasheet sweep (`make sweeps`, run at
9d7390a: its 38 impulse runs finished, its carrier run at the largest input stopped on its
time step; at reltol 1e-5, now the tone body's setting, it ran through with Q at 0.875 V, past
vref + 0.8 V), and the whole IP with its register, which runs by `make demo` and not in CI.

## Set-up

Two commands, from the repository's root:

    make demo     # the main job: the IP with its register filtering a carrier at tt, with its progress
    make test     # the tests of the measurement code, ending "N passed, N failed"

`make demo` draws G, then runs the top bench through `signoff sim`: the register loads beta 0
and alpha 12 after reset, and the IP filters tones at fs/4 and fs/8. It prints the simulated
time every 20 us and each restart of the run with its reason, and ends with the carrier
selection, the supply power and where the waveforms are. It takes about an hour of one core.
`.ci/run` installs what it uses, builds from source (`make all`), runs `make test` and then
`signoff run` on every configuration in `signoff/`.

The project needs the machine's `signoff` command, its sign-off tool, besides ngspice 45,
Magic, netgen and KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog, Verilator,
Yosys and OpenROAD with the OpenROAD flow scripts (`$FLOW_HOME`), Tcl 8.6 with tcllib, and the
IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff run` prints is its verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, `signoff/pending`, which CI prints.

Other targets: `make netlist` (the register's gate netlist from a fresh flow run),
`make code-table` and `make noise` (the datasheet's code table from the model and its noise
estimate), `make notch-trace` (the model's notch with the OTA gains raised stage by stage), `make sweeps`, `make topcode-codes`, `make notch-corners`, `make crossings` and
`make crossings-topcode` (recorded transistor runs outside CI, results in `runs/`), `make plots`.

## Layout of the repository

| folder | what it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, the top `benlat.sp`; `gen_arrays.tcl` types out the two capacitor arrays and `flow/gates.tcl` the register's gate netlist `bl_coef.sp` |
| `rtl/` | the code register in SystemVerilog |
| `flow/` | the OpenROAD flow's configuration and constraints for the register, and the gate-netlist writer |
| `model/` | the real-number model, its harness and the code-table generator |
| `benches/` | ngspice decks and the Tcl command benches: lattice, notch, carrier, top, topcode, ota, startup, clock, lshift, model (and modelgain, its short bench of the gains that the model takes), logic, flow, stage, rules, sweep |
| `layout/` | the Magic Tcl script that draws bl_beta (`make layout`), and the own check of LU.b and the wide-metal spacing |
| `lib/` | the measurement code (sampling, impulse response, DTFT figures, carrier selection, the OTA loops' gain and margin from both injections) and the process runner of the whole-core benches, which runs at most one simulation a core on the machine (`BENLAT_SLOTS` sets another number), starts the longest waiting run on the machine first, and restarts a run that stopped on its time step |
| `tests/` | tests of the measurement code, their generated cases, and the planted faults |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `runs/` | configurations and results of the recorded runs outside CI |
| `doc/` | design notes, the design review, the datasheet, the code table, the noise estimate and the notes on design failures |
