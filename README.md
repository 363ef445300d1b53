# benlat

benlat is a programmable switched-capacitor biquad for IHP SG13G2 (sg13_hv MOS, cap_cmim,
rppd) that selects the bioimpedance carrier in a wearable sensor-hub chip. It samples at
1 MHz from a 3.0 to 3.6 V supply over -40 to 105 C. One structurally allpass lattice A(z)
gives both outputs: the notch (1 + A)/2 and the bandpass (1 - A)/2. A signed 7-bit code
beta (steps of 1/64) alone sets the centre, w0 = arccos(beta), and a 4-bit code alpha (steps
of 1/16) alone sets the 3 dB bandwidth, wb = arccos(2 alpha/(1 + alpha^2)). Both
coefficients are ratios of unit capacitors, so the filter is judged against the ideal
transfer of the code.

## Block diagram

```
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
Offset storage). The phase plan and the reasons for it are in `doc/design.rst`.

![The drawn beta stage: OTA and switches on the left, the gamma array and its feedback cap
in common centroid with a ring of dummies on the right, code switches below](doc/plots/bl_beta_layout.png)

## Results

Figures from `.ci/run` on a clean clone of commit bb440f3 with an empty HOME, started at
01:10 on a machine of 8 cores shared with other simulations; this table holds what that run
had finished when it was written (its benlat verdict was not reached in that time). Commit
bb440f3 has the circuit of this README; later commits change the top-code bench's runs (CI
runs code +63, `make topcode-codes` the other codes) and the docs. Every whole-core run
simulates the extracted G (`bl_beta`, drawn, with its dummy switch) and the other blocks as
schematics with estimated wire loads; the model is not built. Limits are the specification's
unless marked. Rows marked (sim) come from `signoff sim` runs of the committed circuit with
the extracted G, named in `doc/design.rst`, Offset storage.

| figure (bench) | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| centre error, beta -32/0/48 (lattice) | within 1% | -0.13 / -0.10 / +0.08% | -0.13 / -0.06 / +0.04% | not finished |
| bandwidth error (lattice) | within 8% | +0.96 / +0.98 / +0.85% | +1.33 / +1.24 / +1.24% | not finished |
| bandwidth spread (lattice) | at most 5% | 0.13% | 0.09% | not finished |
| centre shift, alpha 8 to 15 (lattice) | at most 0.5% | 0.024% | 0.011% | not finished |
| bandpass gain at w0 (lattice) | within 0.5 dB | -0.07 / -0.07 / -0.08 dB | -0.09 / -0.09 / -0.10 dB | not finished |
| notch depth (lattice) | at least 35 dB | 42.7 dB | 40.2 dB | not finished |
| notch depth, mismatch seeds 2 to 6 (notch) | at least 35 dB | 44.7, 46.0, 40.6, 39.4, 43.8 dB | - | - |
| carrier selection (carrier) | at least 15 dB | 16.88 dB | 16.84 dB | 16.88 dB |
| supply power (carrier) | at most 2.1 mW at tt | 1.66 mW | 1.11 mW (no limit there) | 2.53 mW (no limit there) |
| code +63: largest OTA excursion / centre error (topcode, sim) | 0.8 V / within 1% | 0.28 V / -0.94 .. +0.29% (6 seeds) | 0.263 V / -0.31% | 0.226 V / +0.49% |
| codes +56 / +61 (topcode in the clean-clone run of bb440f3) | 0.8 V / within 1% | not finished | 0.220, 0.190 V / +0.01, +0.17% | 0.267, 0.247 V / -0.05, +0.11% |
| code -63 (same run) | 0.8 V / within 1% | not finished | 0.179 V / -0.38% | run stopped at every attempt (pending) |
| codes +56, +61, +63, -63 at ss 3.0 V 105 C (topcode, `make crossings-topcode`) | 0.8 V / within 1% | 0.224 V / -0.26 .. -0.06%; -63: 0.171 V / -0.38% | - | - |
| beta stage, drawn and extracted (stage, `signoff/bl_beta.toml`) | 60 dB / 60 deg | 77.4 dB / 93.6 deg | 75.1 dB / 94.8 deg | 78.0 dB / 92.1 deg |
| bl_beta DRC, LVS, own LU.b and wide-metal check | 0, match, 0, 0 | 0 errors, match, 0, 0 | - | - |
| start-up, 1 us and 1 ms ramps (startup) | at most 20 us | 0.32 / 0.00 us | 0.42 / 0.00 us | 0.22 / 0.00 us |
| clock non-overlap (clock, sim; the project's own row) | at least 5 ns | 13.1 ns | 14.1 ns | 12.3 ns |
| p2r high / lead to p2e's fall (clock, sim; the project's own rows) | 60 / 150 ns | 191 / 292 ns | 244 / 238 ns | 145 / 339 ns |

The beta stage's rows come from `signoff run signoff/bl_beta.toml` on the layout with the
dummy (SIGNOFF PASS). The notch's first seed (restarted at 108.7 us), the ota rows, the
lattice at fast_hot (its beta 48 run restarted) and the topcode bench at tt had not
finished in that run when this table was written. Code -63 oscillates at tt (`signoff/pending`,
`topcode_codes`). The impulse runs are 122, 90 and 138 clocks, not the specification's 256
(`doc/design.rst`, Time points).

![Bandpass and notch at tt, alpha 12/16: transistor impulse runs of the run of commit 9676881
(first circuit), and the ideal transfer of each code](doc/plots/response_tt.png)

Open items, each with its reason, are in `signoff/pending`; the largest are the model, the
register and its flow, code -63, and the shortened impulse runs.

## Set-up

Two commands, from the repository's root:

    make demo     # the main job: draws G, then the carrier-selection run of the whole circuit at tt
    make test     # the tests of the measurement code, ending "N passed, N failed"

`.ci/run` installs what it uses, builds from source (`make all`), runs `make test` and then
`signoff run` on every configuration in `signoff/`.

The project needs the machine's `signoff` command, its sign-off tool, besides ngspice 45,
Magic, netgen and KLayout with its Python module (`$PYTHON_EXE`), Tcl 8.6 with tcllib, and
the IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff
run` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, `signoff/pending`, which CI prints.

## Layout of the repository

| folder | what it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `gen_arrays.tcl` types out the two capacitor arrays |
| `benches/` | ngspice decks and the Tcl command benches: lattice, notch, carrier, ota, startup, clock, stage, rules |
| `layout/` | the Magic Tcl script that draws bl_beta (`make layout`), and the own check of LU.b and the wide-metal spacing |
| `lib/` | the measurement code (sampling, impulse response, DTFT figures, carrier selection) and the process runner of the whole-core benches |
| `tests/` | tests of the measurement code, their generated cases, and the planted faults |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `doc/` | design notes, the design review, the datasheet and the notes on design failures |
