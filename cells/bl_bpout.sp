* bl_bpout: the bandpass output, (2x - v2 - s2)/2, valid in phi2 and reset in phi1
.subckt bl_bpout x v s bp p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss
Xota vref sum bp nbias pbias ncas pcas vdd vss bl_ota

* feedback (2 units) and reset
XCf1 sum bp cap_cmim w=10u l=10u
XCf2 sum bp cap_cmim w=10u l=10u
XMreset bp p1 sum vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* +2x sampled at the end of phi1; -V and -S in phi2; one top plate
XCx1 top lx cap_cmim w=10u l=10u
XCx2 top lx cap_cmim w=10u l=10u
XCv top lv cap_cmim w=10u l=10u
XCs top ls cap_cmim w=10u l=10u
Xleftx x lx p1 p1b vdd vss bl_tg
Xleftv v lv p2 p2b vdd vss bl_tg
Xlefts s ls p2 p2b vdd vss bl_tg
XMleftx lx p2 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMleftv lv p1 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlefts ls p1 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop0 top p1e vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop1 top p2 sum vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
Xwsum sum vss cparasitic c=10f
Xwbp bp vss cparasitic c=30f
Xwtop top vss cparasitic c=8f
Xwlx lx vss cparasitic c=8f
Xwlv lv vss cparasitic c=5f
Xwls ls vss cparasitic c=5f
.ends bl_bpout
