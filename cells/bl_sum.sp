* bl_sum: S, the summer, s2 = 2q + g - p, valid in phi2 and reset in phi1
.subckt bl_sum q g i s p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss
* gain-boosted OTA: S's and Q's gain sets the notch's depth
Xota vref x s nbias pbias ncas pcas vdd vss bl_ota_hg

* feedback and reset
* 20 um units (600 fF): the 2q weight is the notch's most sensitive ratio
XCf x s cap_cmim w=20u l=20u
XMreset s p1 x vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* +2Q, +2G and +I, sampled at the end of phi1 on one top plate
XCq1 top lq cap_cmim w=20u l=20u
XCq2 top lq cap_cmim w=20u l=20u
XCg1 top lg cap_cmim w=20u l=20u
XCg2 top lg cap_cmim w=20u l=20u
XCi top li cap_cmim w=20u l=20u
Xleftq q lq p1 p1b vdd vss bl_tg
Xleftg g lg p1 p1b vdd vss bl_tg
Xlefti i li p1 p1b vdd vss bl_tg
XMleftq lq p2 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMleftg lg p2 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlefti li p2 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop0 top p1e vref vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtop1 top p2 x vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire loads
Xwx x vss cparasitic c=10f
Xws s vss cparasitic c=30f
Xwtop top vss cparasitic c=20f
Xwlq lq vss cparasitic c=25f
Xwlg lg vss cparasitic c=25f
Xwli li vss cparasitic c=12f
.ends bl_sum
