* High-gain OTA of S and Q: bl_ota's folded cascode with both output cascodes gain-boosted
* The main branch is bl_ota's, device for device, so the bias lines, the 30 uA tail, the
* fold and mirror poles and the swing stay as they were. Longer channels could not raise the
* gain past about 79 dB while S's reset loop kept 60 deg
* (doc/failures/bl_ota_hg-long-channels.rst). Each booster is one transistor that senses its
* cascode's source, a 1:1 mirror and a load from the bias lines, about 0.6 uA a branch at tt;
* the boosters hold fold2 and sink2, so the output cascodes' own conductance no longer sets
* the gain. At vref + 0.8 V the avalanche current of xmncas2 does (about 89 dB).
.subckt bl_ota_hg inp inn out nbias pbias ncas pcas vdd vss

* tail, 6x the bias diode (30 uA)
xmtail tail nbias vss vss sg13_hv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* input pair, as in bl_ota
* L = 0.7u: at 1u the loops lost 14 % of their unity-gain frequency and 1 dB of gain.
xmin1 fold1 inp tail vss sg13_hv_nmos w=48u l=0.7u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xmin2 fold2 inn tail vss sg13_hv_nmos w=48u l=0.7u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* fold sources, 6x the bias diode; L = 1u as the diode, so the fold current tracks the tail
xmpsrc1 fold1 pbias vdd vdd sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmpsrc2 fold2 pbias vdd vdd sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* PMOS cascodes: the diode side on pcas, the output side on its booster (gp)
* L = 0.6u: the fold node is the first pole of S's reset loop.
xmpcas1 mirror pcas fold1 vdd sg13_hv_pmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmpcas2 out gp fold2 vdd sg13_hv_pmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* NMOS cascodes: the diode side on ncas, the output side on its booster (gn)
xmncas1 mirror ncas sink1 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmncas2 out gn sink2 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* mirror, small gate area, as in bl_ota
xmnmir1 sink1 mirror vss vss sg13_hv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmnmir2 sink2 mirror vss vss sg13_hv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* P booster: fold2 up -> more current in xmpb -> gp down -> xmpcas2 takes more from fold2
* xmpb is a small xmpcas1 on pcas at about its current density, so fold2 sits within 20 mV
* of fold1. Its gm is 4 % of xmpcas2's: what it takes from the signal is what the boosted
* loops lose in unity-gain frequency (8 to 12 % at 1.25 uA a branch, at most 5 % here).
xmpb cp pcas fold2 vdd sg13_hv_pmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 1:1 NMOS mirror, long for its match over the 1.3 V between their drains
xmnc cp cp vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmne gp cp vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load, about 0.6 uA: the same current as the N booster's, or the output branch is unbalanced
xmpl gp pbias vdd vdd sg13_hv_pmos w=0.5u l=1.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* N booster: sink2 up -> less current in xmnb -> gn down -> xmncas2 passes less into sink2
* xmnb is a narrow xmncas1 on ncas; at 0.4u/1u it holds sink2 43 to 71 mV above sink1, which
* gives xmnmir2 that much more headroom and xmncas2 less avalanche at the top of the swing
* (2 to 3.5 dB at vref + 0.8 V), for 0.05 to 0.45 mV of offset from the mirror's unequal drains.
xmnb cn ncas sink2 vss sg13_hv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* 1:1 PMOS mirror
xmpc cn cn vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpe gn cn vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load, about 0.6 uA; L = 2u for the booster's gain (about 170, against 70 at 1u)
xmnl gn nbias vss vss sg13_hv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* booster compensation, 54 fF each
* Puts each booster's crossover near 10 to 15 MHz, below S's reset crossover (100 to 145 MHz).
* Without them the cascode gates follow the fold and sink nodes there, and the reset loop lost
* 16 to 23 % of its unity-gain frequency.
xcgp gp vdd cap_cmim w=6u l=6u
xcgn gn vss cap_cmim w=6u l=6u

* output compensation, 0.25 pF, as in bl_ota
xcc out vss cap_cmim w=13u l=13u

.ends bl_ota_hg
