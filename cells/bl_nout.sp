* bl_nout: the notch output, (v2 + s2)/2, valid in phi1(n+1) and reset in phi2
.subckt bl_nout v s n p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss
Xota vref sum n nbias pbias ncas pcas vdd vss bl_ota

* feedback (2 units) and reset
* 20 um units (600 fF): the V/S pair sets the notch depth
XCf1 sum n cap_cmim w=20u l=20u
XCf2 sum n cap_cmim w=20u l=20u
XMreset n p2 sum vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* +V and +S, sampled at the end of phi2 on one top plate
XCv top lv cap_cmim w=20u l=20u
XCs top ls cap_cmim w=20u l=20u
Xleftv v lv p2 p2b vdd vss bl_tg
Xlefts s ls p2 p2b vdd vss bl_tg
XMleftv lv p1 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlefts ls p1 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop0 top p2e vref vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtop1 top p1 sum vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire loads
Xwsum sum vss cparasitic c=10f
Xwn n vss cparasitic c=30f
Xwtop top vss cparasitic c=12f
Xwlv lv vss cparasitic c=25f
Xwls ls vss cparasitic c=25f
.ends bl_nout
