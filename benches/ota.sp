* benlat OTA loops: every OTA of the lattice in its own position, loads and phases
.include ../cells/bl_ota.sp
.include ../cells/bl_bias.sp
.include ../cells/bl_tg.sp

* Each fixture holds one bl_ota with the caps and switches of its stage in one phase, the
* clock held. Vprobe breaks the loop at the inverting input, whose gate impedance is far above
* that of the summing node, so T = -v(x)/v(inn). A phase with no DC path gets a bench-only DC
* loop: a 1 GH inductor, open above a few Hz, with a source in series that puts the output at
* vref + shift. The loop is then closed at DC with no resistive load on the output.

.subckt fixture_transfer vref nbias pbias ncas pcas vdd x inn out params: cf=600f cin=600f cl=1p shift=0
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota
Vprobe inn x 0 AC 1
XCf x out cap_cmim w={sqrt(cf/1.5f)*1u} l={sqrt(cf/1.5f)*1u}
XMtop x vdd top 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCin top 0 cap_cmim w={sqrt(cin/1.5f)*1u} l={sqrt(cin/1.5f)*1u}
Xload out load vdd 0 vdd 0 bl_tg
XCl load 0 cap_cmim w={sqrt(cl/1.5f)*1u} l={sqrt(cl/1.5f)*1u}
Xwire out 0 cparasitic c=30f
Xwx x 0 cparasitic c=10f
Lbias out dc 1e9
Vshift dc x {shift}
.ends fixture_transfer

.subckt fixture_reset vref nbias pbias ncas pcas vdd x inn out params: cf=600f cl=30f
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota
Vprobe inn x 0 AC 1
XCf x out cap_cmim w={sqrt(cf/1.5f)*1u} l={sqrt(cf/1.5f)*1u}
XMreset out vdd x 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xwire out 0 cparasitic c={cl}
Xwx x 0 cparasitic c=10f
.ends fixture_reset

Xbias nbias pbias ncas pcas vdd 0 bl_bias
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 2
Vref vrefs 0 {vdd/2}
Rref vrefs vref 20

* G amplifying, in phi2 after its reset opens and in phi1: the gamma array stays on x
.subckt fixture_beta vref nbias pbias ncas pcas vdd x inn out params: cgamma=5.15f cl=2.41p shift=0
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota
Vprobe inn x 0 AC 1
XCf x out cap_cmim w=20.96u l=20.96u
XCg x 0 cap_cmim w={sqrt(cgamma/1.5f)*1u} l={sqrt(cgamma/1.5f)*1u}
XCl out 0 cap_cmim w={sqrt(cl/1.5f)*1u} l={sqrt(cl/1.5f)*1u}
Xwire out 0 cparasitic c=25f
Xwx x 0 cparasitic c=25f
Lbias out dc 1e9
Vshift dc x {shift}
.ends fixture_beta

* G in reset: unity feedback through the reset switch, the gamma array on x
.subckt fixture_beta_reset vref nbias pbias ncas pcas vdd x inn out params: cgamma=659f cl=25f
Xota vref inn out nbias pbias ncas pcas vdd 0 bl_ota
Vprobe inn x 0 AC 1
XCf x out cap_cmim w=20.96u l=20.96u
XMreset out vdd x 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCg x 0 cap_cmim w={sqrt(cgamma/1.5f)*1u} l={sqrt(cgamma/1.5f)*1u}
XCl out 0 cap_cmim w={sqrt(cl/1.5f)*1u} l={sqrt(cl/1.5f)*1u}
Xwire out 0 cparasitic c=25f
Xwx x 0 cparasitic c=25f
.ends fixture_beta_reset

* D: delay, phi1 transfer into I's input cap; phi2 reset
XDm vref nbias pbias ncas pcas vdd dm_x dm_inn dm_out fixture_transfer cf=152f cin=152f cl=152f shift=0
XDl vref nbias pbias ncas pcas vdd dl_x dl_inn dl_out fixture_transfer cf=152f cin=152f cl=152f shift=0.8
XDh vref nbias pbias ncas pcas vdd dh_x dh_inn dh_out fixture_transfer cf=152f cin=152f cl=152f shift=-0.8
XDr vref nbias pbias ncas pcas vdd dr_x dr_inn dr_out fixture_reset cf=152f cl=20f

* I: negator, phi1 into S's I cap; phi2 reset
XIm vref nbias pbias ncas pcas vdd im_x im_inn im_out fixture_transfer cf=152f cin=152f cl=603f shift=0
XIl vref nbias pbias ncas pcas vdd il_x il_inn il_out fixture_transfer cf=152f cin=152f cl=603f shift=0.8
XIh vref nbias pbias ncas pcas vdd ih_x ih_inn ih_out fixture_transfer cf=152f cin=152f cl=603f shift=-0.8
XIr vref nbias pbias ncas pcas vdd ir_x ir_inn ir_out fixture_reset cf=152f cl=20f

* G: beta stage, phi1 into Q's and S's 2G caps. All 128 array units stay on x at every code
* (a disabled group's bottom plates sit at vref), so G's feedback factor is about 0.5; this
* fixture hangs one unit on x, a feedback factor near 1 and the worse case for the margin.
* In reset the whole array hangs on x.
XGm vref nbias pbias ncas pcas vdd gm_x gm_inn gm_out fixture_beta cgamma=5.15f cl=2.41p shift=0
XGl vref nbias pbias ncas pcas vdd gl_x gl_inn gl_out fixture_beta cgamma=5.15f cl=2.41p shift=0.8
XGh vref nbias pbias ncas pcas vdd gh_x gh_inn gh_out fixture_beta cgamma=5.15f cl=2.41p shift=-0.8
XGr vref nbias pbias ncas pcas vdd gr_x gr_inn gr_out fixture_beta_reset cgamma=659f cl=25f

* Q: integrator, phi2 update with its output unloaded; phi1 hold into G's bus and S's 2Q caps.
* Q stores its offset on a 600 fF cap in series with its input: its loop's feedback factor is
* about 0.31 in phi2 (0.33 here) and 0.48 in phi1, where the hold fixture takes 1, the worse.
XQm vref nbias pbias ncas pcas vdd qm_x qm_inn qm_out fixture_transfer cf=603f cin=1.21p cl=5f shift=0
XQl vref nbias pbias ncas pcas vdd ql_x ql_inn ql_out fixture_transfer cf=603f cin=1.21p cl=5f shift=0.8
XQh vref nbias pbias ncas pcas vdd qh_x qh_inn qh_out fixture_transfer cf=603f cin=1.21p cl=5f shift=-0.8
XQr vref nbias pbias ncas pcas vdd qr_x qr_inn qr_out fixture_transfer cf=603f cin=1f cl=1.86p shift=0

* S: summer, phi2 into V's alpha array (alpha 15/16), N's and BP's S caps; phi1 reset
XSm vref nbias pbias ncas pcas vdd sm_x sm_inn sm_out fixture_transfer cf=603f cin=3.02p cl=1.12p shift=0
XSl vref nbias pbias ncas pcas vdd sl_x sl_inn sl_out fixture_transfer cf=603f cin=3.02p cl=1.12p shift=0.8
XSh vref nbias pbias ncas pcas vdd sh_x sh_inn sh_out fixture_transfer cf=603f cin=3.02p cl=1.12p shift=-0.8
XSr vref nbias pbias ncas pcas vdd sr_x sr_inn sr_out fixture_reset cf=603f cl=30f

* V: alpha stage at alpha 15/16, phi2 into D, G's array, N and BP; phi1 reset
XVm vref nbias pbias ncas pcas vdd vm_x vm_inn vm_out fixture_transfer cf=394f cin=764f cl=1.57p shift=0
XVl vref nbias pbias ncas pcas vdd vl_x vl_inn vl_out fixture_transfer cf=394f cin=764f cl=1.57p shift=0.8
XVh vref nbias pbias ncas pcas vdd vh_x vh_inn vh_out fixture_transfer cf=394f cin=764f cl=1.57p shift=-0.8
XVr vref nbias pbias ncas pcas vdd vr_x vr_inn vr_out fixture_reset cf=394f cl=40f

* BP: bandpass output, phi2 into the 1 pF next stage; phi1 reset, still loaded
XBm vref nbias pbias ncas pcas vdd bm_x bm_inn bm_out fixture_transfer cf=303f cin=606f cl=1p shift=0
XBl vref nbias pbias ncas pcas vdd bl_x bl_inn bl_out fixture_transfer cf=303f cin=606f cl=1p shift=0.8
XBh vref nbias pbias ncas pcas vdd bh_x bh_inn bh_out fixture_transfer cf=303f cin=606f cl=1p shift=-0.8
XBr vref nbias pbias ncas pcas vdd br_x br_inn br_out fixture_reset cf=303f cl=1p

* N: notch output, phi1 into the 1 pF next stage; phi2 reset, still loaded
XNm vref nbias pbias ncas pcas vdd nm_x nm_inn nm_out fixture_transfer cf=1.21p cin=1.21p cl=1p shift=0
XNl vref nbias pbias ncas pcas vdd nl_x nl_inn nl_out fixture_transfer cf=1.21p cin=1.21p cl=1p shift=0.8
XNh vref nbias pbias ncas pcas vdd nh_x nh_inn nh_out fixture_transfer cf=1.21p cin=1.21p cl=1p shift=-0.8
XNr vref nbias pbias ncas pcas vdd nr_x nr_inn nr_out fixture_reset cf=1.21p cl=1p

.ac dec 20 1e-3 2g

.control
run
* gain: the least over the three output levels, from the loop closed at DC (1 mHz)
* margin: the lesser of the two phases (reset or hold in the fixture named r)
foreach stage d i g q s v b n
  let worst = 1e9
  foreach level m l h
    let t = -v({$stage}{$level}_x)/v({$stage}{$level}_inn)
    let a = 20*log10(abs(t[0]))
    if a < worst
      let worst = a
    end
  end
  echo "gain_db = $&worst"
  echo "gain_db_$stage = $&worst"
  let margin = 1e9
  foreach level m r
    let t = -v({$stage}{$level}_x)/v({$stage}{$level}_inn)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf when tdb=0 fall=1
    meas ac lag find tph at=$&ugf
    let pm = 180 + lag
    if pm < margin
      let margin = pm
    end
  end
  echo "pm_deg = $&margin"
  echo "pm_deg_$stage = $&margin"
end
.endc
.end
