* benlat carrier tones: two of 20 mV, at fs/4 and fs/8, each a whole number of periods over
* any window of 64 samples, through the source's 1 kOhm; the including deck gives twin,
* twend, tstop and tmax
Vcarrier vins vmid SIN(0 20m 250k)
Vtone vmid vbase SIN(0 20m 125k)
Vbase vbase 0 PWL(0 0 {tramp} {vdd/2})
Rin vins vin 1k

.csparam twin={twin}
.csparam twend={twend}
.tran {tmax} {tstop} uic
