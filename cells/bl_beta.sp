* bl_beta: G, the beta multiplier, g/2 = gamma (v2[n-1] - q)/2, valid in phi1 and reset in phi2
.subckt bl_beta v q g b0 b1 b2 b3 b4 b5 b6 p1 p1b p2 p2b p2r vref nbias pbias ncas pcas vdd vss
Xota vref x g nbias pbias ncas pcas vdd vss bl_ota

* gamma array over its 128-unit feedback cap, top plate fixed on the summing node
Xarray x one e0 e1 e2 e3 e4 e5 e6 x g vss bl_cbeta

* reset: once it opens, the charge on x is fixed with G's offset and the switch's own charge
* in it, and g follows the bus; the core opens it on p2e, ahead of the bus
XMreset g p2r x vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* dummy: half the reset's width, both ends on x; p2b rises just after the reset opens and
* takes the reset's channel charge back off x
XMdummy x p2b x vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bus: V in phi2, then Q in phi1
Xbus0 v one p2 p2b vdd vss bl_tg
Xbus1 q one p1 p1b vdd vss bl_tg

* code decode: groups 0..5 are on for a low bit, group 6 for a high bit
Xinv0 b0 n0 vdd vss bl_inv
Xinv1 b1 n1 vdd vss bl_inv
Xinv2 b2 n2 vdd vss bl_inv
Xinv3 b3 n3 vdd vss bl_inv
Xinv4 b4 n4 vdd vss bl_inv
Xinv5 b5 n5 vdd vss bl_inv
Xinv6 b6 n6 vdd vss bl_inv

* static code switches: a group on follows the bus, a group off sits at vref
Xon0 one e0 n0 b0 vdd vss bl_tg
Xon1 one e1 n1 b1 vdd vss bl_tg
Xon2 one e2 n2 b2 vdd vss bl_tg
Xon3 one e3 n3 b3 vdd vss bl_tg
Xon4 one e4 n4 b4 vdd vss bl_tg
Xon5 one e5 n5 b5 vdd vss bl_tg
Xon6 one e6 b6 n6 vdd vss bl_tg
XMoff0 e0 b0 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff1 e1 b1 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff2 e2 b2 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff3 e3 b3 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff4 e4 b4 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff5 e5 b5 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff6 e6 n6 vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bl_beta
