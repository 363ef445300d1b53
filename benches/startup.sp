* bias start-up, loaded by the eight OTAs of the core
.include "@HEADER@"
.include "@NETLIST@"
.param ramp=@RAMP@

* supply and mid-rail, both ramped
vramp supply 0 pwl 0 0 {ramp} {vdd}
rsupply supply vdd 10
vmid midsource 0 pwl 0 0 {ramp} {vdd/2}
rmid midsource vref 1k

xbias nbias pbias ncas pcas vdd 0 bl_bias

* the core's eight OTAs in unity feedback, 2 pF each: six bl_ota, and S's and Q's bl_ota_hg
xota1 vref out1 out1 nbias pbias ncas pcas vdd 0 bl_ota
xota2 vref out2 out2 nbias pbias ncas pcas vdd 0 bl_ota
xota3 vref out3 out3 nbias pbias ncas pcas vdd 0 bl_ota
xota4 vref out4 out4 nbias pbias ncas pcas vdd 0 bl_ota_hg
xota5 vref out5 out5 nbias pbias ncas pcas vdd 0 bl_ota_hg
xota6 vref out6 out6 nbias pbias ncas pcas vdd 0 bl_ota
xota7 vref out7 out7 nbias pbias ncas pcas vdd 0 bl_ota
xota8 vref out8 out8 nbias pbias ncas pcas vdd 0 bl_ota
cload1 out1 0 2p
cload2 out2 0 2p
cload3 out3 0 2p
cload4 out4 0 2p
cload5 out5 0 2p
cload6 out6 0 2p
cload7 out7 0 2p
cload8 out8 0 2p

.control
save i(vramp) v(nbias)
tran 10n @STOP@ 0 20n
let isupply = -i(vramp)
wrdata current.txt isupply
.endc
.end
