* bl_integ: Q, the allpass integrator, q+ = q + g, updates in phi2 and holds in phi1
.subckt bl_integ g q clr p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss
Xota vref x q nbias pbias ncas pcas vdd vss bl_ota

* feedback, emptied only by clr
* 20 um units (600 fF): Q's weight is among the notch's most sensitive ratios
XCf x q cap_cmim w=20u l=20u
XMclear q clr x vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* +2G, sampled at the end of phi1
XCg1 top bot cap_cmim w=20u l=20u
XCg2 top bot cap_cmim w=20u l=20u
Xleft g bot p1 p1b vdd vss bl_tg
XMleft0 bot p2 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop0 top p1e vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop1 top p2 x vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
Xwx x vss cparasitic c=10f
Xwq q vss cparasitic c=30f
Xwtop top vss cparasitic c=10f
Xwbot bot vss cparasitic c=25f
.ends bl_integ
