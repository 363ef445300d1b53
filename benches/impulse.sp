* benlat impulse bench body: the bench core and one 100 mV input sample
* the including deck gives the code levels b6v..b0v, a3v..a0v, the step time tstep, tstop
* and the maximum time step tmax
.include core_bench.sp

* input: one sample of 100 mV, raised at mid phi2 before the sample and lowered a period later
Vin vins vinm PULSE(0 0.1 {tstep} 5n 5n 995n 1)
Vinm vinm 0 PWL(0 0 {tramp} {vdd/2})
Rin vins vin 1k

.tran {tmax} {tstop} uic

.control
set wr_singlescale
set wr_vecnames
save p1 p2 vband vnotch vin vref
run
wrdata wave.txt p1 p2 vband vnotch vin vref
.endc
