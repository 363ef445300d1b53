* bl_integ: Q, the allpass integrator, q+ = q + g, updates in phi2 and holds in phi1
.subckt bl_integ g q clr p1 p1b p1e p1eb p2 p2b p2r p2rb vref nbias pbias ncas pcas vdd vss
* gain-boosted OTA: S's and Q's gain sets the notch's depth
Xota vref n q nbias pbias ncas pcas vdd vss bl_ota_hg

* The OTA's offset is stored on Cs: in phi1 x sits at vref and the feedback cap closes the
* loop straight onto the OTA's input, in phi2 Cs stands in series with that input, so the
* summing node x is a virtual ground at vref itself. q's phi1 level then carries the offset
* once, as a constant that every reader of q sees alike, and nothing is integrated.
* Every switch is an NMOS and PMOS pair at mid-rail whose channel charges cancel. With NMOS
* switches alone Q integrated 14 mV a clock, referred to G's output (schematic, tt, gamma 1).

* feedback cap: on x in phi2, on the OTA's input in phi1
* 20 um units (600 fF): Q's weight is among the notch's most sensitive ratios
XCf f q cap_cmim w=20u l=20u
* in the phi2 loop, in series with Cf
XMfx f p2 x vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfxp f p2b x vdd sg13_hv_pmos w=6.8u l=0.4u as=2.312p ad=2.312p ps=14.28u pd=14.28u
* in the phi1 loop; its charge on n shifts x in phi2, so it is half as wide
XMfn f p1 n vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfnp f p1b n vdd sg13_hv_pmos w=3.4u l=0.4u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMclear q clr f vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* offset storage
XCs n x cap_cmim w=20u l=20u
* x to vref: all of its charge on x is integrated, so it is the smallest pair
XMxr x p1 vref vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMxrp x p1b vref vdd sg13_hv_pmos w=0.85u l=0.4u as=0.289p ad=0.289p ps=2.38u pd=2.38u

* +2G, on g in both phases: g at the end of phi1 less g while G is held in its reset
* The top plate leaves x at p2r's fall, while G is still in reset (it opens at p2e's fall), so
* g's phi2 level is G's reset level, with G's offset in it as in g's phi1 level.
XCg1 t g cap_cmim w=20u l=20u
XCg2 t g cap_cmim w=20u l=20u
XMtop0 t p1e vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop0p t p1eb vref vdd sg13_hv_pmos w=3.4u l=0.4u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMtop1 t p2r x vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop1p t p2rb x vdd sg13_hv_pmos w=3.4u l=0.4u as=1.156p ad=1.156p ps=7.48u pd=7.48u

* estimated wire loads
Xwn n vss cparasitic c=8f
Xwx x vss cparasitic c=10f
Xwf f vss cparasitic c=10f
Xwq q vss cparasitic c=30f
Xwt t vss cparasitic c=10f
.ends bl_integ
