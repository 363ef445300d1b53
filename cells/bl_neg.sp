* bl_neg: I, the negator, i = -p, valid in phi1 and reset in phi2
.subckt bl_neg p i p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss
Xota vref x i nbias pbias ncas pcas vdd vss bl_ota

* feedback and reset
XCf x i cap_cmim w=10u l=10u
XMreset i p2 x vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* -D in phi1, both plates at vref in phi2
XCp top bot cap_cmim w=10u l=10u
Xleft p bot p1 p1b vdd vss bl_tg
XMleft0 bot p2 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop0 top p2 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop1 top p1 x vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
Xwx x vss cparasitic c=8f
Xwi i vss cparasitic c=20f
Xwtop top vss cparasitic c=5f
Xwbot bot vss cparasitic c=8f
.ends bl_neg
