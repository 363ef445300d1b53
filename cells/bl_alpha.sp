* bl_alpha: V, the alpha multiplier, v2 = x + alpha (x - s2), valid in phi2 and reset in phi1
.subckt bl_alpha x s v a0 a1 a2 a3 p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss
Xota vref sum v nbias pbias ncas pcas vdd vss bl_ota

* alpha array, x unit and the 16-unit feedback cap
Xarray top e0 e1 e2 e3 gx sum v vss bl_calpha
XMreset v p1 sum vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* x unit: x at the end of phi1
Xgx0 x gx p1 p1b vdd vss bl_tg
XMgx1 gx p2 vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clocked pair: x at the end of phi1, then S in phi2
Xbus0 x bus p1 p1b vdd vss bl_tg
Xbus1 s bus p2 p2b vdd vss bl_tg
XMtop0 top p1e vref vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop1 top p2 sum vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code decode
Xinv0 a0 n0 vdd vss bl_inv
Xinv1 a1 n1 vdd vss bl_inv
Xinv2 a2 n2 vdd vss bl_inv
Xinv3 a3 n3 vdd vss bl_inv

* static code switches
Xon0 bus e0 a0 n0 vdd vss bl_tg
Xon1 bus e1 a1 n1 vdd vss bl_tg
Xon2 bus e2 a2 n2 vdd vss bl_tg
Xon3 bus e3 a3 n3 vdd vss bl_tg
XMoff0 e0 n0 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff1 e1 n1 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff2 e2 n2 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff3 e3 n3 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
Xwsum sum vss cparasitic c=10f
Xwv v vss cparasitic c=40f
Xwtop top vss cparasitic c=10f
Xwbus bus vss cparasitic c=15f
Xwgx gx vss cparasitic c=8f
.ends bl_alpha
