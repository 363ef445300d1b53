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

Figures from `.ci/run` on a clean clone of commit 500cfb9 with an empty HOME (83 minutes on
8 cores shared with other simulations). Every whole-core run simulates the extracted G
(`bl_beta`, drawn) and the other blocks as schematics with estimated wire loads; the model is
not built. Limits are the specification's unless marked. That run's verdict on benlat was
SIGNOFF FAIL only because its configuration still named a topcode bench whose file was not
committed; commit 0b4ebd1 takes that bench out (pending `topcode`), and every other item
failed only under a pending row. bl_beta gave SIGNOFF PASS. The full table of every row at
every corner is the run's `build/signoff/benlat/spec/table.md`.

| figure (bench) | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| centre error, beta -32/0/48 (lattice) | within 1% | -0.07 / +0.04 / +0.19% | -0.05 / +0.03 / +0.23% | -0.03 / +0.02 / +0.16% |
| bandwidth error (lattice) | within 8% | +0.54 / +0.60 / +0.88% | +1.09 / +1.17 / +1.20% | +0.36 / +0.70 / +0.74% |
| bandwidth spread (lattice) | at most 5% | 0.34% | 0.11% | 0.38% |
| centre shift, alpha 8 to 15 (lattice) | at most 0.5% | 0.012% | 0.021% | 0.074% |
| bandpass gain at w0 (lattice) | within 0.5 dB | -0.04 / -0.05 / -0.07 dB | -0.06 / -0.08 / -0.10 dB | -0.03 / -0.05 / -0.08 dB |
| notch depth (lattice) | at least 35 dB | 45.2 dB | 41.5 dB | 44.9 dB |
| notch depth, mismatch seeds 1 to 5 (notch) | at least 35 dB | 57.0, 37.2, 40.2, 45.1, 40.3 dB | - | - |
| notch depth, stretch | 50 dB | not met (5 of 6 seeds below) | - | - |
| beta stage, drawn and extracted (stage, `signoff/bl_beta.toml`) | 60 dB / 60 deg | 77.4 dB / 88.4 deg | 75.1 dB / 88.9 deg | 78.0 dB / 87.7 deg |
| bl_beta DRC, LVS, own LU.b and wide-metal check | 0, match, 0, 0 | 0 errors, match, 0, 0 | - | - |

| notch depth, sixth seed (notch) | at least 35 dB | 38.1 dB | - | - |
| carrier selection (carrier) | at least 15 dB | 16.91 dB | 16.87 dB | 16.92 dB |
| supply power (carrier) | at most 2.1 mW at tt | 1.66 mW | 1.11 mW (no limit there) | 2.53 mW (no limit there) |
| start-up, 1 us and 1 ms ramps (startup) | at most 20 us | 0.32 / 0.00 us | 0.42 / 0.00 us | 0.22 / 0.00 us |
| clock non-overlap (clock; the project's own row) | at least 5 ns | 13.1 ns | 14.1 ns | 12.3 ns |
| p2r high / lead to p2e's fall (clock; the project's own rows) | 60 / 150 ns | 191 / 292 ns | 244 / 238 ns | 145 / 339 ns |

The ota rows (60 dB, 60 deg, every OTA in its own position) were met at every corner in the
same run. In that run the tt carrier stopped with "Timestep too small" and was run again with a
smaller maximum step. The impulse runs are 122, 90 and 138 clocks, not the specification's 256
(`doc/design.rst`, Time points).

![Bandpass and notch at tt, alpha 12/16: transistor impulse runs of the run of commit 9676881
(first circuit), and the ideal transfer of each code](doc/plots/response_tt.png)

Open items, each with its reason, are in `signoff/pending`; the largest are the model, the
register and its flow, the offset-compensated Q that G's drawn offset storage waits for, the
topcode bench, and the shortened impulse runs.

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
