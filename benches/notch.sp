* benlat notch depth: impulse response at beta = 0, alpha = 0.75
.param b6v=0 b5v=0 b4v=0 b3v=0 b2v=0 b1v=0 b0v=0
.param a3v={vdd} a2v={vdd} a1v=0 a0v=0
.param tstep=23.75u tstop=250u
.include impulse.sp
.end
