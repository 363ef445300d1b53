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
 bl_clkgen: cross-coupled NOR, non-overlap  -> p1 p1e p2 p2e and complements (all switches)
```

Each stage is one single-ended folded-cascode OTA (`bl_ota`) with its transmission gates
(`bl_tg`) and caps. gamma = 1 - beta is one 128-unit common-centroid array (`bl_cbeta`) over
a 128-unit feedback cap, and alpha is a 16-unit array (`bl_calpha`). The phase plan and the
reasons for it are in `doc/design.rst`.

## Results

RESULTS_TABLE

## Set-up

Two commands, from the repository's root:

    make demo     # the main job: the carrier-selection run of the whole circuit at tt
    make test     # the tests of the measurement code, ending "N passed, N failed"

`.ci/run` installs what it uses, builds from source (`make all`), runs `make test` and then
`signoff run` on every configuration in `signoff/`.

The project needs the machine's `signoff` command, its sign-off tool, besides ngspice 45,
Tcl 8.6 with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff
run` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, `signoff/pending`, which CI prints.

## Layout of the repository

| folder | what it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `gen_arrays.tcl` types out the two capacitor arrays |
| `benches/` | ngspice decks and the Tcl command benches: lattice, notch, carrier, ota, startup, clock, stage |
| `lib/` | the measurement code (sampling, impulse response, DTFT figures, carrier selection) |
| `tests/` | tests of the measurement code, their generated cases, and the planted faults |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `doc/` | design notes, the design review, the datasheet and the notes on design failures |
