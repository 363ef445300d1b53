* benlat carrier selection: tones at fs/4 and fs/8 through the core's bandpass
* the including deck gives the code levels (beta = 0, alpha = 0.75), the maximum time step,
* clr's release, the window twin to twend and the stop
.include core_bench.sp
.include carrier_tones.sp

.control
set wr_singlescale
set wr_vecnames
save p1 p2 vband vnotch vin vref vsupply i(Vsupply)
run
meas tran supply_a avg i(Vsupply) from=$&twin to=$&twend
meas tran supply_v avg v(vsupply) from=$&twin to=$&twend
echo $&twin > window.txt
wrdata wave.txt p1 p2 vband vnotch vin vref
let power_mw = -supply_a * supply_v * 1e3
print power_mw
.endc

