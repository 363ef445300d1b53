* benlat tone bench body: the bench core and one sine of amp at ftone from tstart on
* the including deck gives the code levels b6v..b0v, a3v..a0v, amp, ftone, tclear, tstart,
* tstop and the maximum time step tmax
.include core_bench.sp

* input: the sine starts at its zero crossing, through the source's 1 kOhm
Vin vins vinm SIN(0 {amp} {ftone} {tstart})
Vinm vinm 0 PWL(0 0 {tramp} {vdd/2})
Rin vins vin 1k

.tran {tmax} {tstop} uic

* At the carrier's largest input (code -32, alpha 15) runs at reltol 1e-4 stopped on their
* time step at every maximum step; at 1e-5 the run finishes.
.option reltol=1e-5
.include ota_outputs.sp
