* bl_delay: D, the lattice's delay, p = v2[n-1], valid in phi1 and reset in phi2
.subckt bl_delay v p p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss
Xota vref x p nbias pbias ncas pcas vdd vss bl_ota

* feedback and reset
* 10 um units: D only shapes the loop's delay, so 150 fF keeps V's load low
XCf x p cap_cmim w=10u l=10u
XMreset p p2 x vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* +V, sampled at the end of phi2
XCv top bot cap_cmim w=10u l=10u
Xleft v bot p2 p2b vdd vss bl_tg
XMleft0 bot p1 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop0 top p2e vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop1 top p1 x vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
Xwx x vss cparasitic c=8f
Xwp p vss cparasitic c=20f
Xwtop top vss cparasitic c=5f
Xwbot bot vss cparasitic c=8f
.ends bl_delay
