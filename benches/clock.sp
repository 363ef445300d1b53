benlat clock generator: non-overlap, duty, edges and power
.include "../cells/bl_clkgen.sp"
.include "../cells/bl_tg.sp"
.include "../cells/bl_bias.sp"
.param vdd=3.3
.param lo={0.1*vdd} mid={0.5*vdd} hi={0.9*vdd}

* Power-up from rest as in the core benches: the supplies ramp from 0 over 1 us and the run
* starts with uic, so the latch starts as it does on the chip. A DC operating point of the
* cross-coupled NOR converged only through ngspice's transient fallback.
.param tramp=1u
vddclk vddcs 0 pwl(0 0 {tramp} {vdd})
rddclk vddcs vddc 2
vddload vdds 0 pwl(0 0 {tramp} {vdd})
rddload vdds vdd 2
vref vrefs 0 pwl(0 0 {tramp} {vdd/2})
rref vrefs vref 100

* bench clock, 1 MHz, 5 ns edges, 1 kOhm source, from the end of the ramp
vclk clks 0 pulse(0 {vdd} {tramp} 5n 5n 495n 1u)
rclk clks clk 1k

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2r p2rb pbias vddc 0 bl_clkgen
xbias nbias pbias ncas pcas vdd 0 bl_bias

* Q's top-plate pair on p2r and p2rb, channel at vref
xtopn vref p2r vref 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtopp vref p2rb vref vddc sg13_hv_pmos w=3.4u l=0.4u as=1.156p ad=1.156p ps=7.48u pd=7.48u
xwtop p2r 0 cparasitic c=30f
xwtopb p2rb 0 cparasitic c=30f

* line loads, about 1 pF each: eight transmission gates on each pair,
* the rest as one wide switch device with its channel on vref
.subckt clockload t c vdd vss vref
x1 vref vref t c vdd vss bl_tg
x2 vref vref t c vdd vss bl_tg
x3 vref vref t c vdd vss bl_tg
x4 vref vref t c vdd vss bl_tg
x5 vref vref t c vdd vss bl_tg
x6 vref vref t c vdd vss bl_tg
x7 vref vref t c vdd vss bl_tg
x8 vref vref t c vdd vss bl_tg
xn vref t vref vss sg13_hv_nmos w=880u l=0.45u ng=88 as=170.2p ad=167.2p ps=934.04u pd=913.44u
xp vref c vref vdd sg13_hv_pmos w=1000u l=0.4u ng=100 as=193p ad=190p ps=1058.6u pd=1038u
.ends clockload
xl1 p1 p1b vdd 0 vref clockload
xl1e p1e p1eb vdd 0 vref clockload
xl2 p2 p2b vdd 0 vref clockload
xl2e p2e p2eb vdd 0 vref clockload

* phase activity for the gap: a true line above 10% or a complement below 90%
* counts as on (measurement only, drives nothing)
bon1 on1 0 v=max(max(v(p1),v(p1e)),max({vdd}-v(p1b),{vdd}-v(p1eb)))
bon2 on2 0 v=max(max(v(p2),v(p2e)),max({vdd}-v(p2b),{vdd}-v(p2eb)))

.tran 0.2n 7u uic

* non-overlap over four clocks after the power-up, both edges
.meas tran gap21_2 trig v(on2) val={lo} td=2u fall=2 targ v(on1) val={lo} td=2u rise=2
.meas tran gap21_3 trig v(on2) val={lo} td=2u fall=3 targ v(on1) val={lo} td=2u rise=3
.meas tran gap21_4 trig v(on2) val={lo} td=2u fall=4 targ v(on1) val={lo} td=2u rise=4
.meas tran gap21_5 trig v(on2) val={lo} td=2u fall=5 targ v(on1) val={lo} td=2u rise=5
.meas tran gap12_2 trig v(on1) val={lo} td=2u fall=2 targ v(on2) val={lo} td=2u rise=2
.meas tran gap12_3 trig v(on1) val={lo} td=2u fall=3 targ v(on2) val={lo} td=2u rise=3
.meas tran gap12_4 trig v(on1) val={lo} td=2u fall=4 targ v(on2) val={lo} td=2u rise=4
.meas tran gap12_5 trig v(on1) val={lo} td=2u fall=5 targ v(on2) val={lo} td=2u rise=5
.meas tran nonoverlap_ns param='1e9*min(min(min(gap21_2,gap21_3),min(gap21_4,gap21_5)),min(min(gap12_2,gap12_3),min(gap12_4,gap12_5)))'

* duty at half supply
.meas tran high1 trig v(p1) val={mid} td=2u rise=3 targ v(p1) val={mid} td=2u fall=3
.meas tran period1 trig v(p1) val={mid} td=2u rise=3 targ v(p1) val={mid} td=2u rise=4
.meas tran high2 trig v(p2) val={mid} td=2u rise=3 targ v(p2) val={mid} td=2u fall=4
.meas tran period2 trig v(p2) val={mid} td=2u rise=3 targ v(p2) val={mid} td=2u rise=4
.meas tran duty1_pct param='100*high1/period1'
.meas tran duty2_pct param='100*high2/period2'

* 10-90 edges
.meas tran r1 trig v(p1) val={lo} td=2u rise=3 targ v(p1) val={hi} td=2u rise=3
.meas tran f1 trig v(p1) val={hi} td=2u fall=3 targ v(p1) val={lo} td=2u fall=3
.meas tran r1b trig v(p1b) val={lo} td=2u rise=3 targ v(p1b) val={hi} td=2u rise=3
.meas tran f1b trig v(p1b) val={hi} td=2u fall=3 targ v(p1b) val={lo} td=2u fall=3
.meas tran r1e trig v(p1e) val={lo} td=2u rise=3 targ v(p1e) val={hi} td=2u rise=3
.meas tran f1e trig v(p1e) val={hi} td=2u fall=3 targ v(p1e) val={lo} td=2u fall=3
.meas tran r1eb trig v(p1eb) val={lo} td=2u rise=3 targ v(p1eb) val={hi} td=2u rise=3
.meas tran f1eb trig v(p1eb) val={hi} td=2u fall=3 targ v(p1eb) val={lo} td=2u fall=3
.meas tran r2 trig v(p2) val={lo} td=2u rise=3 targ v(p2) val={hi} td=2u rise=3
.meas tran f2 trig v(p2) val={hi} td=2u fall=3 targ v(p2) val={lo} td=2u fall=3
.meas tran r2b trig v(p2b) val={lo} td=2u rise=3 targ v(p2b) val={hi} td=2u rise=3
.meas tran f2b trig v(p2b) val={hi} td=2u fall=3 targ v(p2b) val={lo} td=2u fall=3
.meas tran r2e trig v(p2e) val={lo} td=2u rise=3 targ v(p2e) val={hi} td=2u rise=3
.meas tran f2e trig v(p2e) val={hi} td=2u fall=3 targ v(p2e) val={lo} td=2u fall=3
.meas tran r2eb trig v(p2eb) val={lo} td=2u rise=3 targ v(p2eb) val={hi} td=2u rise=3
.meas tran f2eb trig v(p2eb) val={hi} td=2u fall=3 targ v(p2eb) val={lo} td=2u fall=3
.meas tran edge1 param='max(max(max(r1,f1),max(r1b,f1b)),max(max(r1e,f1e),max(r1eb,f1eb)))'
.meas tran edge2 param='max(max(max(r2,f2),max(r2b,f2b)),max(max(r2e,f2e),max(r2eb,f2eb)))'
.meas tran edge_ns param='1e9*max(edge1,edge2)'

* early line ahead of its late line, falling edges at half supply
.meas tran early1 trig v(p1e) val={mid} td=2u fall=3 targ v(p1) val={mid} td=2u fall=3
.meas tran early2 trig v(p2e) val={mid} td=2u fall=3 targ v(p2) val={mid} td=2u fall=3
.meas tran early_min_ns param='1e9*min(early1,early2)'
.meas tran early_max_ns param='1e9*max(early1,early2)'

* true and complement skew at half supply
.meas tran s1r trig v(p1) val={mid} td=2u rise=3 targ v(p1b) val={mid} td=2u fall=3
.meas tran s1f trig v(p1) val={mid} td=2u fall=3 targ v(p1b) val={mid} td=2u rise=3
.meas tran s1er trig v(p1e) val={mid} td=2u rise=3 targ v(p1eb) val={mid} td=2u fall=3
.meas tran s1ef trig v(p1e) val={mid} td=2u fall=3 targ v(p1eb) val={mid} td=2u rise=3
.meas tran s2r trig v(p2) val={mid} td=2u rise=3 targ v(p2b) val={mid} td=2u fall=3
.meas tran s2f trig v(p2) val={mid} td=2u fall=3 targ v(p2b) val={mid} td=2u rise=3
.meas tran s2er trig v(p2e) val={mid} td=2u rise=3 targ v(p2eb) val={mid} td=2u fall=3
.meas tran s2ef trig v(p2e) val={mid} td=2u fall=3 targ v(p2eb) val={mid} td=2u rise=3
.meas tran s2rr trig v(p2r) val={mid} td=2u rise=3 targ v(p2rb) val={mid} td=2u fall=3
.meas tran s2rf trig v(p2r) val={mid} td=2u fall=3 targ v(p2rb) val={mid} td=2u rise=3
.meas tran skew_ns param='1e9*max(max(max(max(abs(s1r),abs(s1f)),max(abs(s1er),abs(s1ef))),max(max(abs(s2r),abs(s2f)),max(abs(s2er),abs(s2ef)))),max(abs(s2rr),abs(s2rf)))'

* Q's sampling line: high from the start of phi2, falling well before G's reset opens at
* p2e's fall
.meas tran reset_high trig v(p2r) val={mid} td=2u rise=3 targ v(p2r) val={mid} td=2u fall=3
.meas tran reset_ns param='1e9*reset_high'
.meas tran reset_gap trig v(p2r) val={mid} td=2u fall=3 targ v(p2e) val={mid} td=2u fall=4
.meas tran reset_lead_ns param='1e9*reset_gap'
.meas tran reset_start trig v(p2e) val={mid} td=2u rise=3 targ v(p2r) val={mid} td=2u rise=3
.meas tran reset_start_ns param='1e9*reset_start'

* Edges that the switches' charge cancellations rest on, each kept within a window of the
* values of the generator they were sized with: the late lines rise with the early ones, the
* late lines fall some 3 ns after them, and G's dummy on p2b closes after G's reset on p2e
* has opened.
.meas tran lr1 trig v(p1e) val={mid} td=2u rise=3 targ v(p1) val={mid} td=2u rise=3
.meas tran lr2 trig v(p2e) val={mid} td=2u rise=3 targ v(p2) val={mid} td=2u rise=3
.meas tran late_rise_min_ns param='1e9*min(lr1,lr2)'
.meas tran late_rise_max_ns param='1e9*max(lr1,lr2)'
.meas tran dummy trig v(p2e) val={mid} td=2u fall=3 targ v(p2b) val={mid} td=2u rise=3
.meas tran dummy_ns param='1e9*dummy'
.meas tran reset_skew_ns param='1e9*max(abs(s2rr),abs(s2rf))'

* generator supply power over four whole periods
.meas tran pclk avg par('-v(vddc)*i(vddclk)') from=3u to=7u
.meas tran clock_uw param='1e6*pclk'

.end
