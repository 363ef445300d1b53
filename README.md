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
            and p2r, an early reset for G from a bias-tracking delay (not used yet)
```

Each stage is one single-ended folded-cascode OTA (`bl_ota`) with its transmission gates
(`bl_tg`) and caps. gamma = 1 - beta is one 128-unit common-centroid array (`bl_cbeta`) over
a 128-unit feedback cap, and alpha is a 16-unit array (`bl_calpha`). G (`bl_beta`) is drawn
in Magic (`layout/bl_beta.tcl`, `doc/layout.rst`) and every whole-core run simulates its
extraction. G keeps its array on its summing node; the offset-compensated Q that would cancel
G's offset with it is not in the core yet (`signoff/pending`). The phase plan and the
reasons for it are in `doc/design.rst`.

![The drawn beta stage: OTA and switches on the left, the gamma array and its feedback cap
in common centroid with a ring of dummies on the right, code switches below](doc/plots/bl_beta_layout.png)

## Results

Figures from `signoff run signoff/benlat.toml` and `signoff/bl_beta.toml` in a clean clone
(`.ci/run` with an empty HOME, commit 9676881, 53 minutes on 8 cores), all on the schematic
with estimated wire loads; no block is drawn yet and the model is not built. Limits are the
specification's unless marked. The full table of every row at every corner is the run's
`build/signoff/benlat/spec/table.md`.

| figure (bench) | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| centre error, beta -32/0/48 (lattice) | within 1% | -0.03 / +0.00 / +0.07% | -0.04 / -0.01 / +0.06% | +0.00 / +0.01 / +0.05% |
| bandwidth error (lattice) | within 8% | +0.74 / +0.81 / +0.74% | +0.95 / +1.25 / +1.47% | +0.54 / +0.69 / +0.71% |
| bandwidth spread (lattice) | at most 5% | 0.08% | 0.52% | 0.17% |
| centre shift, alpha 8 to 15 (lattice) | at most 0.5% | 0.017% | 0.036% | 0.017% |
| bandpass gain at w0 (lattice) | within 0.5 dB | -0.05 / -0.06 / -0.08 dB | -0.06 / -0.09 / -0.11 dB | -0.04 / -0.05 / -0.07 dB |
| notch depth (lattice) | at least 35 dB | 44.3 dB | 41.0 dB | 45.4 dB |
| notch depth, 6 mismatch seeds (notch) | at least 35 dB | worst 40.4 dB (57.7, 42.3, 45.2, 42.6, 41.7, 40.4) | - | - |
| notch depth, stretch | 50 dB | not met (5 of 6 seeds below) | - | - |
| OTA DC gain, least of 8 (ota) | at least 60 dB | 72.8 dB | 69.4 dB | 72.6 dB |
| OTA phase margin, least of 8 (ota) | at least 60 deg | 68.9 deg | 70.7 deg | 66.3 deg |
| beta-stage OTA gain / margin (stage) | 60 dB / 60 deg | 77.4 dB / 65.6 deg | 75.1 dB / 67.6 deg | 78.0 dB / 62.9 deg |
| bias start-up, 1 us and 1 ms ramps (startup) | at most 20 us | 0.32 / 0.00 us | 0.42 / 0.00 us | 0.22 / 0.00 us |
| clock non-overlap (clock; the project's own row) | at least 5 ns | 13.1 ns | 14.2 ns | 12.2 ns |
| carrier selection (carrier) | at least 15 dB | 16.91 dB | 16.87 dB | 16.91 dB |
| supply power (carrier) | at most 2.1 mW at tt | 1.65 mW | 1.10 mW (no limit there) | 2.52 mW (no limit there) |

In that run two of 24 whole-core runs stopped with "Timestep too small" (slow_cold, beta 0,
alpha 15, at 0.72 us during the power-up ramp; the tt carrier run at 47.5 us) and were run
again by their benches with a 20.5 ns maximum step; their figures are from the complete
second runs. The impulse runs read 80 samples after 40 settling clocks at alpha 12 (48 at
alpha 8, 96 at alpha 15), not the specification's 256-clock runs, to fit CI's time
(`doc/design.rst`, Simulation). Figures move by a few hundredths of a percent, and the notch
by a dB or two, from one run to another with another step sequence; an earlier clean-clone
run (commit 87b76e8) gave tt bandwidth errors of +0.57 / +0.74 / +0.92% and a worst seed of
40.6 dB.

![Bandpass and notch at tt, alpha 12/16: transistor impulse runs of the run above, and the
ideal transfer of each code](doc/plots/response_tt.png)

Open items, each with its reason, are in `signoff/pending`; the largest are the model, the
register and its flow, the layout of the beta stage, offset storage for the top beta codes,
and the shortened impulse runs.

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
