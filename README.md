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

Each stage is one single-ended folded-cascode OTA (`bl_ota`) with its transmission gates
(`bl_tg`) and caps. gamma = 1 - beta is one 128-unit common-centroid array (`bl_cbeta`) over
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

Figures from `.ci/run` on a clean clone of commit 9a88c02 with an empty HOME, started at 14:37
on this machine of 8 cores: it took 93.6 minutes (GNU time: 1:33:37 wall, 596 CPU-minutes) and ended with `SIGNOFF PASS` for both `signoff/benlat.toml` (41 of 41 rows, 4 of 4 planted faults caught) and `signoff/bl_beta.toml`. Every whole-core run simulates the extracted G (`bl_beta`,
drawn) and the other blocks as schematics with estimated wire loads; rows marked (model) come
from the real-number model, (RTL) from RTL or gate-level simulation. Limits are the
specification's unless marked.

| figure (bench) | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| centre error, beta -32/0/48 (lattice) | within 1% | -0.12 / -0.07 / +0.00% | -0.12 / -0.05 / +0.04% | -0.15 / -0.11 / -0.00% |
| bandwidth error (lattice) | within 8% | +0.97 / +0.74 / +0.95% | +1.30 / +1.32 / +1.26% | +0.85 / +0.87 / +0.83% |
| bandwidth spread (lattice) | at most 5% | 0.23% | 0.06% | 0.03% |
| centre shift, alpha 8 to 15 (lattice) | at most 0.5% | 0.027% | 0.012% | 0.007% |
| bandpass gain at w0 (lattice) | within 0.5 dB | -0.07 / -0.06 / -0.08 dB | -0.09 / -0.09 / -0.10 dB | -0.06 / -0.06 / -0.07 dB |
| notch depth (lattice) | at least 35 dB | 42.6 dB | 40.1 dB | 43.5 dB |
| notch depth, mismatch seeds 1 to 6 (notch) | at least 35 dB | 52.7, 44.2, 48.2, 36.7, 42.3, 48.7 dB | - | - |
| the same, the specification's stretch row (notch) | at least 50 dB (stretch) | not met: 1 of 6 seeds reach 50 dB (`signoff/pending`) | - | - |
| carrier selection (carrier, the core) | at least 15 dB | 16.88 dB | 16.84 dB | 16.88 dB |
| supply power (carrier, the core) | at most 2.1 mW at tt | 1.66 mW | 1.11 mW (no limit there) | 2.53 mW (no limit there) |
| code +63: largest OTA excursion / centre error (topcode) | 0.8 V / within 1% | 0.260 V / +0.49% | 0.261 V / -0.06% | 0.228 V / +0.42% |
| code +63 over mismatch seeds 1 to 6 (topcode) | 0.8 V / within 1% | 0.248 to 0.276 V / -0.41 to +0.28% | - | - |
| OTA DC gain / phase margin, least of the eight (ota) | 60 dB / 60 deg | 72.8 dB / 68.9 deg | 69.4 dB / 70.7 deg | 72.6 dB / 66.4 deg |
| start-up, 1 us and 1 ms ramps (startup) | at most 20 us | 0.32 / 0.00 us | 0.42 / 0.00 us | 0.22 / 0.00 us |
| clock non-overlap / duty (clock; the project's rows) | 5 ns / 45 to 55% | 13.1 ns / 48.5% | 14.1 ns / 48.4% | 12.3 ns / 48.6% |
| p2r high / lead to p2e's fall (clock; the project's rows) | 60 / 150 ns | 191 / 292 ns | 244 / 238 ns | 145 / 339 ns |
| model against transistors, bandpass 0.05 pi to 0.95 pi (model) | at most 0.5 dB | 0.23 dB (model) | - | - |
| OTA gains that the model takes (modelgain; the project's rows) | 60 dB | 72.8 dB each | - | - |
| level shifters: enables wrong / least margin / largest delay (lshift; the project's rows) | 0 / 2 ns / 10 ns | 0 / 8.95 / 5.10 ns | 0 / 6.95 / 5.78 ns, over vdd 3.0 and 3.6 V with vddd 1.08 V | 0 / 8.52 / 4.79 ns |
| logic bench failures / unknowns after reset (logic, RTL) | 0 / 0 | 0 / 0 | - | - |
| flow: violations / slack at slow / fast with 5% derate (flow) | 0 / 0 ns / 0 ns | 0 / +0.369 ns / +0.096 ns | - | - |
| the IP with its register: carrier selection / power of vdd and vddd (top, `make demo`, outside CI) | 15 dB / 2.1 mW | 16.89 dB / 1.666 mW | - | - |
| beta stage, drawn and extracted (stage, `signoff/bl_beta.toml`) | 60 dB / 60 deg | 77.4 dB / 93.6 deg | 75.1 dB / 94.8 deg | 78.0 dB / 92.1 deg |
| bl_beta DRC, LVS, own LU.b and wide-metal check | 0, match, 0, 0 | 0 errors, match (377 devices, 22 ports), 0, 0 | - | - |

The beta stage's figures are from the extracted layout (`signoff/bl_beta.toml` in the same
run). The top bench's figures come from one `signoff sim` run of the top deck at tt (commit
678a29b, 62 minutes of one core on a shared machine); the circuit it simulates has not changed
since. In the clean-clone run two runs stopped with "Timestep too small" and were run again at
once with the next maximum step: the fast_hot lattice run of beta 0 at 0.66 us, in the
power-up, and the tt level-shifter run at 8.35 us. Whole-core runs now take a first maximum
step of 10 ns (25 ns before), which kept every run from stopping late at p2r's fall, and at
most one runs a core (`doc/design.rst`, Time points). Against the clean-clone run of aa6b15f (25 ns
step, same circuit) the largest change is in code +63's centre, from -0.31, +0.43 and -0.05% to
+0.49, -0.06 and +0.42% at tt, slow_cold and fast_hot: that figure follows the residue of the
loop's ringing after clr (`doc/design.rst`, Simulation) and the step sequence moves it; the
cause of so large a move was not traced. The impulse runs are 122, 90 and 138 clocks, not the specification's 256
(`doc/design.rst`, Time points).

![Bandpass and notch at tt, alpha 12/16: transistor impulse runs of the run of commit 9676881
(first circuit), and the ideal transfer of each code](doc/plots/response_tt.png)

Open items, each with its reason, are in `signoff/pending`: the notch's stretch row over mismatch, the top codes outside CI (`make
topcode-codes`, not run with the bench as it stands), the shortened impulse runs, the
datasheet sweep, which is built and not run, and the whole IP with its register, which runs by
`make demo` and not in CI.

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
estimate), `make sweeps`, `make topcode-codes`, `make crossings` and `make crossings-topcode`
(recorded transistor runs outside CI, results in `runs/`), `make plots`.

## Layout of the repository

| folder | what it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, the top `benlat.sp`; `gen_arrays.tcl` types out the two capacitor arrays and `flow/gates.tcl` the register's gate netlist `bl_coef.sp` |
| `rtl/` | the code register in SystemVerilog |
| `flow/` | the OpenROAD flow's configuration and constraints for the register, and the gate-netlist writer |
| `model/` | the real-number model, its harness and the code-table generator |
| `benches/` | ngspice decks and the Tcl command benches: lattice, notch, carrier, top, topcode, ota, startup, clock, lshift, model (and modelgain, its short bench of the gains that the model takes), logic, flow, stage, rules, sweep |
| `layout/` | the Magic Tcl script that draws bl_beta (`make layout`), and the own check of LU.b and the wide-metal spacing |
| `lib/` | the measurement code (sampling, impulse response, DTFT figures, carrier selection) and the process runner of the whole-core benches, which runs at most one simulation a core on the machine (`BENLAT_SLOTS` sets another number), starts the longest waiting run on the machine first, and restarts a run that stopped on its time step |
| `tests/` | tests of the measurement code, their generated cases, and the planted faults |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `runs/` | configurations and results of the recorded runs outside CI |
| `doc/` | design notes, the design review, the datasheet, the code table, the noise estimate and the notes on design failures |
