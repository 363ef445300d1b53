* benlat_core: the lattice biquad with its bias and clock
.include bl_delay.sp
.include bl_neg.sp
.include bl_integ.sp
.include bl_sum.sp
.include bl_alpha.sp
.include bl_bpout.sp
.include bl_nout.sp

* p1 and p2 are brought out for the code register's level shifters
.subckt benlat_core vin vref clk clr b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 vband vnotch p1 p2 vdd vss
Xbias nbias pbias ncas pcas vdd vss bl_bias
Xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2r p2rb pbias vdd vss bl_clkgen

* inner section: p = D, -p = I, g/2 = G, q = Q, s2 = S
XD v p p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss bl_delay
XI p i p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss bl_neg
XG v q g b0 b1 b2 b3 b4 b5 b6 p1 p1b p2 p2b p2e vref nbias pbias ncas pcas vdd vss bl_beta
XQ g q clr p1 p1b p1e p1eb p2 p2b p2r p2rb vref nbias pbias ncas pcas vdd vss bl_integ
XS q g i s p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss bl_sum

* outer section and outputs
XV vin s v a0 a1 a2 a3 p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss bl_alpha
XBP vin v s vband p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss bl_bpout
XN v s vnotch p1 p1b p1e p1eb p2 p2b p2e p2eb vref nbias pbias ncas pcas vdd vss bl_nout

* estimated wire loads: phase lines run the length of the core
Xwp1 p1 vss cparasitic c=60f
Xwp1b p1b vss cparasitic c=60f
Xwp1e p1e vss cparasitic c=60f
Xwp1eb p1eb vss cparasitic c=60f
Xwp2 p2 vss cparasitic c=60f
Xwp2b p2b vss cparasitic c=60f
Xwp2e p2e vss cparasitic c=60f
Xwp2eb p2eb vss cparasitic c=60f
* p2r and p2rb: Q's top plate on its summing node, from phi2's start until G has held its
* reset level long enough; G resets on p2e
Xwp2r p2r vss cparasitic c=30f
Xwp2rb p2rb vss cparasitic c=30f
Xwvref vref vss cparasitic c=80f

* output caps of D, I, S and V, 0.25 pF each
* In reset each of these OTAs drives only wire and open switches, where the OTA's own 0.25 pF
* alone leaves too little phase margin. They are placed last, so that every other device keeps
* its mismatch draw.
XCop p vss cap_cmim w=13u l=13u
XCoi i vss cap_cmim w=13u l=13u
XCos s vss cap_cmim w=13u l=13u
XCov v vss cap_cmim w=13u l=13u
.ends benlat_core
