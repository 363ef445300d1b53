* benlat carrier selection: tones at fs/4 and fs/8 through the bandpass
* the including deck gives the code levels (beta = 0, alpha = 0.75) and the maximum time step
.include core_bench.sp

* two 20 mV tones, coherent over the 64 samples from sample 40
Vcarrier vins vmid SIN(0 20m 250k)
Vtone vmid vbase SIN(0 20m 125k)
Vbase vbase 0 PWL(0 0 {tramp} {vdd/2})
Rin vins vin 1k

.tran {tmax} 106u uic

.control
set wr_singlescale
set wr_vecnames
save v(xcore.p1) v(xcore.p2) vband vnotch vin vref vsupply i(Vsupply)
run
meas tran supply_a avg i(Vsupply) from=40u to=104u
meas tran supply_v avg v(vsupply) from=40u to=104u
echo 40e-06 > window.txt
let p1 = v(xcore.p1)
let p2 = v(xcore.p2)
wrdata wave.txt p1 p2 vband vnotch vin vref
let power_mw = -supply_a * supply_v * 1e3
print power_mw
.endc

