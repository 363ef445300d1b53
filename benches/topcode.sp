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

* At the top codes the inner loop multiplies what Q integrates by 2/gamma (128 at code +63),
* the simulator's own charge error with it. At reltol 1e-4 code +63's centre at slow_cold
* read +0.95, -0.33 and +0.60 % with a 10, 2.5 and 1.25 ns step bound, from a slow residue
* of 6 to 11 uV rms on the response; at 1e-5 the residue is 3.6 uV and the centre +0.28 %.
.option reltol=1e-5

.include ota_outputs.sp
