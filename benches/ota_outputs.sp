* benlat run control of the top-code and tone bench bodies: the phases, vin, vref and every
* OTA output into wave.txt
.control
set wr_singlescale
set wr_vecnames
save p1 p2 vband vnotch vin vref v(xcore.p) v(xcore.i) v(xcore.g) v(xcore.q) v(xcore.s) v(xcore.v)
run
let dout = v(xcore.p)
let iout = v(xcore.i)
let gout = v(xcore.g)
let qout = v(xcore.q)
let sout = v(xcore.s)
let vout = v(xcore.v)
wrdata wave.txt p1 p2 vband vnotch vin vref dout iout gout qout sout vout
.endc
