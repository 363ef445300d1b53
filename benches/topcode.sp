* benlat top-code bench body: the bench core, a settled stretch with zero input, then one
* input sample of amp
* the including deck gives the code levels b6v..b0v, a3v..a0v, amp, tclear, tstep, tstop
* and the maximum time step tmax
.include core_bench.sp

* input: one sample, raised at mid phi2 before the sample and lowered a period later
Vin vins vinm PULSE(0 {amp} {tstep} 5n 5n 995n 1)
Vinm vinm 0 PWL(0 0 {tramp} {vdd/2})
Rin vins vin 1k

.tran {tmax} {tstop} uic

.include ota_outputs.sp
