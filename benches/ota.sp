* benlat OTA loops: every OTA of the lattice in its own position, loads and phases
.include ../cells/bl_ota.sp
.include ../cells/bl_ota_hg.sp
.include ../cells/bl_bias.sp
.include ../cells/bl_tg.sp

* Each fixture holds one bl_ota with the caps and switches of its stage in one phase, the
* clock held. The loop is broken at the inverting input: Vg carries the current into the gate,
* Vx the current into the summing node. benches/ota.tcl writes each fixture line twice, once
* with vac=1 (the voltage injected in series) and once with iac=1 (the current injected at the
* break), and takes the loop gain from both, since near the crossover the summing node's
* impedance is a fair part of the gate's. A phase with no DC path gets a bench-only DC loop:
* a 1 GH inductor, open above a few Hz, with a source in series that puts the output at
* vref + shift. The loop is then closed at DC with no resistive load on the output. co=1 adds
* the 0.25 pF that benlat_core hangs on D's, I's, S's and V's outputs; hg=1 takes S's and Q's
* bl_ota_hg.

* Each fixture has its own bias, supply and vref, so that no fixture's injection reaches
* another's loop through shared lines.
.subckt fixture_supply vref nbias pbias ncas pcas vdd
Xbias nbias pbias ncas pcas vdd 0 bl_bias
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 2
Vref vrefs 0 {vdd/2}
Rref vrefs vref 20
.ends fixture_supply

.subckt fixture_transfer vss params: cf=600f cin=600f cl=1p shift=0 co=0 vac=0 iac=0 hg=0
Xsupply vref nbias pbias ncas pcas vdd fixture_supply
.if (hg == 1)
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota_hg
.else
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota
.endif
Vg j inn DC 0 AC {vac}
Vx j x DC 0
Iinj 0 j DC 0 AC {iac}
XCf x out cap_cmim w={sqrt(cf/1.5f)*1u} l={sqrt(cf/1.5f)*1u}
XMtop x vdd top 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCin top 0 cap_cmim w={sqrt(cin/1.5f)*1u} l={sqrt(cin/1.5f)*1u}
Xload out load vdd 0 vdd 0 bl_tg
XCl load 0 cap_cmim w={sqrt(cl/1.5f)*1u} l={sqrt(cl/1.5f)*1u}
.if (co == 1)
XCo out 0 cap_cmim w=13u l=13u
.endif
Xwire out 0 cparasitic c=30f
Xwx x 0 cparasitic c=10f
Lbias out dc 1e9
Vshift dc x {shift}
.ends fixture_transfer

.subckt fixture_reset vss params: cf=600f cl=30f co=0 vac=0 iac=0 hg=0
Xsupply vref nbias pbias ncas pcas vdd fixture_supply
.if (hg == 1)
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota_hg
.else
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota
.endif
Vg j inn DC 0 AC {vac}
Vx j x DC 0
Iinj 0 j DC 0 AC {iac}
XCf x out cap_cmim w={sqrt(cf/1.5f)*1u} l={sqrt(cf/1.5f)*1u}
XMreset out vdd x 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.if (co == 1)
XCo out 0 cap_cmim w=13u l=13u
.endif
Xwire out 0 cparasitic c={cl}
Xwx x 0 cparasitic c=10f
.ends fixture_reset


* G amplifying, in phi2 after its reset opens and in phi1: the gamma array stays on x
.subckt fixture_beta vss params: cgamma=5.15f cl=2.41p shift=0 vac=0 iac=0
Xsupply vref nbias pbias ncas pcas vdd fixture_supply
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota
Vg j inn DC 0 AC {vac}
Vx j x DC 0
Iinj 0 j DC 0 AC {iac}
XCf x out cap_cmim w=20.96u l=20.96u
XCg x 0 cap_cmim w={sqrt(cgamma/1.5f)*1u} l={sqrt(cgamma/1.5f)*1u}
XCl out 0 cap_cmim w={sqrt(cl/1.5f)*1u} l={sqrt(cl/1.5f)*1u}
Xwire out 0 cparasitic c=25f
Xwx x 0 cparasitic c=25f
Lbias out dc 1e9
Vshift dc x {shift}
.ends fixture_beta

* G in reset: unity feedback through the reset switch, the gamma array on x
.subckt fixture_beta_reset vss params: cgamma=659f cl=25f vac=0 iac=0
Xsupply vref nbias pbias ncas pcas vdd fixture_supply
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota
Vg j inn DC 0 AC {vac}
Vx j x DC 0
Iinj 0 j DC 0 AC {iac}
XCf x out cap_cmim w=20.96u l=20.96u
XMreset out vdd x 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCg x 0 cap_cmim w={sqrt(cgamma/1.5f)*1u} l={sqrt(cgamma/1.5f)*1u}
XCl out 0 cap_cmim w={sqrt(cl/1.5f)*1u} l={sqrt(cl/1.5f)*1u}
Xwire out 0 cparasitic c=25f
Xwx x 0 cparasitic c=25f
.ends fixture_beta_reset

* D: delay, phi1 transfer into I's input cap; phi2 reset
XDm 0 fixture_transfer cf=152f cin=152f cl=152f shift=0 co=1
XDl 0 fixture_transfer cf=152f cin=152f cl=152f shift=0.8 co=1
XDh 0 fixture_transfer cf=152f cin=152f cl=152f shift=-0.8 co=1
XDr 0 fixture_reset cf=152f cl=20f co=1

* I: negator, phi1 into S's I cap; phi2 reset
XIm 0 fixture_transfer cf=152f cin=152f cl=603f shift=0 co=1
XIl 0 fixture_transfer cf=152f cin=152f cl=603f shift=0.8 co=1
XIh 0 fixture_transfer cf=152f cin=152f cl=603f shift=-0.8 co=1
XIr 0 fixture_reset cf=152f cl=20f co=1

* G: beta stage, phi1 into Q's and S's 2G caps. All 128 array units stay on x at every code
* (a disabled group's bottom plates sit at vref), so G's feedback factor is about 0.5; this
* fixture hangs one unit on x, a feedback factor near 1 and the worse case for the margin.
* In reset the whole array hangs on x.
XGm 0 fixture_beta cgamma=5.15f cl=2.41p shift=0
XGl 0 fixture_beta cgamma=5.15f cl=2.41p shift=0.8
XGh 0 fixture_beta cgamma=5.15f cl=2.41p shift=-0.8
XGr 0 fixture_beta_reset cgamma=659f cl=25f

* Q: integrator, phi2 update with its output unloaded; phi1 hold into G's bus and S's 2Q caps.
* Q stores its offset on a 600 fF cap in series with its input: its loop's feedback factor is
* about 0.31 in phi2 (0.33 here) and 0.48 in phi1, where the hold fixture takes 1, the worse.
XQm 0 fixture_transfer cf=603f cin=1.21p cl=5f shift=0 hg=1
XQl 0 fixture_transfer cf=603f cin=1.21p cl=5f shift=0.8 hg=1
XQh 0 fixture_transfer cf=603f cin=1.21p cl=5f shift=-0.8 hg=1
XQr 0 fixture_transfer cf=603f cin=1f cl=1.86p shift=0 hg=1

* S: summer, phi2 into V's alpha array (alpha 15/16), N's and BP's S caps; phi1 reset
XSm 0 fixture_transfer cf=603f cin=3.02p cl=1.12p shift=0 co=1 hg=1
XSl 0 fixture_transfer cf=603f cin=3.02p cl=1.12p shift=0.8 co=1 hg=1
XSh 0 fixture_transfer cf=603f cin=3.02p cl=1.12p shift=-0.8 co=1 hg=1
XSr 0 fixture_reset cf=603f cl=30f co=1 hg=1

* V: alpha stage at alpha 15/16, phi2 into D, G's array, N and BP; phi1 reset
XVm 0 fixture_transfer cf=394f cin=764f cl=1.57p shift=0 co=1
XVl 0 fixture_transfer cf=394f cin=764f cl=1.57p shift=0.8 co=1
XVh 0 fixture_transfer cf=394f cin=764f cl=1.57p shift=-0.8 co=1
XVr 0 fixture_reset cf=394f cl=40f co=1

* BP: bandpass output, phi2 into the 1 pF next stage; phi1 reset, still loaded
XBm 0 fixture_transfer cf=303f cin=606f cl=1p shift=0
XBl 0 fixture_transfer cf=303f cin=606f cl=1p shift=0.8
XBh 0 fixture_transfer cf=303f cin=606f cl=1p shift=-0.8
XBr 0 fixture_reset cf=303f cl=1p

* N: notch output, phi1 into the 1 pF next stage; phi2 reset, still loaded
XNm 0 fixture_transfer cf=1.21p cin=1.21p cl=1p shift=0
XNl 0 fixture_transfer cf=1.21p cin=1.21p cl=1p shift=0.8
XNh 0 fixture_transfer cf=1.21p cin=1.21p cl=1p shift=-0.8
XNr 0 fixture_reset cf=1.21p cl=1p

.ac dec 20 1e-3 2g
.end
