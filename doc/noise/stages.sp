* benlat noise: each stage's OTA in its valid phase, for .noise
* The corner's .lib lines, .temp and the vdd parameter come from the header that
* doc/noise/noise.tcl writes into the run folder.
.include ../../cells/bl_ota.sp
.include ../../cells/bl_bias.sp

* One OTA closed by its stage's caps, the switches left out, so that the OTA and the bias
* are the only sources. The 1 GH inductor is a bench-only DC loop, open above a few Hz.
.subckt noise_stage inp out nbias pbias ncas pcas vdd params: cf=600f cin=600f cl=1p cx=10f co=30f
Xota inp x out nbias pbias ncas pcas vdd 0 bl_ota
XCf x out cap_cmim w={sqrt(cf/1.5f)*1u} l={sqrt(cf/1.5f)*1u}
XCin x 0 cap_cmim w={sqrt(cin/1.5f)*1u} l={sqrt(cin/1.5f)*1u}
XCl out 0 cap_cmim w={sqrt(cl/1.5f)*1u} l={sqrt(cl/1.5f)*1u}
Xwx x 0 cparasitic c={cx}
Xwo out 0 cparasitic c={co}
Lloop out dc 1e9
Vloop dc x 0
.ends noise_stage

* G in its reset: unity feedback, the gamma array and Q's 2G branch on the output
.subckt noise_follower inp out nbias pbias ncas pcas vdd params: cl=1p co=25f
Xota inp out out nbias pbias ncas pcas vdd 0 bl_ota
XCl out 0 cap_cmim w={sqrt(cl/1.5f)*1u} l={sqrt(cl/1.5f)*1u}
Xwo out 0 cparasitic c={co}
.ends noise_follower

Xbias nbias pbias ncas pcas vdd 0 bl_bias
Vsupply vdd 0 {vdd}
Vref vref 0 {vdd/2}

* valid-phase loads at beta 0, alpha 12; D's, I's, S's and V's include the core's 0.25 pF output caps
Vd vref inp_d 0 AC 1
Xd inp_d out_d nbias pbias ncas pcas vdd noise_stage cf=152f cin=152f cl=407f cx=13f co=20f
Vi vref inp_i 0 AC 1
Xi inp_i out_i nbias pbias ncas pcas vdd noise_stage cf=152f cin=152f cl=858f cx=13f co=20f
* G in phi1: all 128 array units on x; Q's and S's 2G caps on g
Vg1 vref inp_g1 0 AC 1
Xg1 inp_g1 out_g1 nbias pbias ncas pcas vdd noise_stage cf=659f cin=659f cl=2.41p cx=25f co=25f
Vg0 vref inp_g0 0 AC 1
Xg0 inp_g0 out_g0 nbias pbias ncas pcas vdd noise_follower cl=1.87p co=25f
* Q holding in phi1 (Cs on its input) and stepping in phi2 (the 2G branch on x)
Vqh vref inp_qh 0 AC 1
Xqh inp_qh out_qh nbias pbias ncas pcas vdd noise_stage cf=603f cin=603f cl=1.53p cx=10f co=30f
Vqs vref inp_qs 0 AC 1
Xqs inp_qs out_qs nbias pbias ncas pcas vdd noise_stage cf=603f cin=1.21p cl=5f cx=20f co=30f
Vs vref inp_s 0 AC 1
Xs inp_s out_s nbias pbias ncas pcas vdd noise_stage cf=603f cin=3.02p cl=1.305p cx=30f co=30f
Vv vref inp_v 0 AC 1
Xv inp_v out_v nbias pbias ncas pcas vdd noise_stage cf=394f cin=764f cl=1.485p cx=20f co=40f
Vbp vref inp_bp 0 AC 1
Xbp inp_bp out_bp nbias pbias ncas pcas vdd noise_stage cf=303f cin=606f cl=1p cx=18f co=30f
Vn vref inp_n 0 AC 1
Xn inp_n out_n nbias pbias ncas pcas vdd noise_stage cf=1.21p cin=1.21p cl=1p cx=22f co=30f

* a reset switch fully on at mid-rail onto 1 pF: its noise must read kT/C
Vsw vref sw_a 0 AC 1
XMsw sw_a vdd sw_b 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCsw sw_b 0 cap_cmim w=25.8u l=25.8u

* every source's integrated noise to the log, each spectrum to its own file
.control
set wr_singlescale
op
echo "op d $&v(out_d) i $&v(out_i) g1 $&v(out_g1) g0 $&v(out_g0) qh $&v(out_qh) qs $&v(out_qs) s $&v(out_s) v $&v(out_v) bp $&v(out_bp) n $&v(out_n) sw $&v(sw_b)"
foreach stage d i g1 g0 qh qs s v bp n
  noise v(out_{$stage}) v{$stage} dec 20 10 10g 1
  echo "begin $stage"
  print all
  echo "end $stage"
  setplot previous
  wrdata spectrum_{$stage}.txt onoise_spectrum inoise_spectrum
end
noise v(sw_b) vsw dec 20 10 10g
echo "switch $&onoise_total"
.endc
