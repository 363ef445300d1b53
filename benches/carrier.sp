* benlat carrier selection: tones at fs/4 and fs/8 through the bandpass, beta = 0, alpha = 0.75
.include ../cells/benlat_core.sp

.param tramp=1u tclear=3u
* Power-up as in the impulse bench: every source rises from 0 over tramp, and the run
* starts from rest (uic).

Xcore vin vref clk clr b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 vband vnotch vdd 0 benlat_core

* supply and mid-rail reference, each through its source impedance
Vsupply vsupply 0 PWL(0 0 {tramp} {vdd})
Rsupply vsupply vdd 2
Csupply vdd 0 10n
Vref vrefs 0 PWL(0 0 {tramp} {vdd/2})
Rref vrefs vref 20
Cref vref 0 2n

* bench clock: 1 MHz, rising edge of sample n at n us, from the end of the ramp
Vclk clks 0 PULSE(0 {vdd} {tramp} 5n 5n 495n 1u)
Rclk clks clk 1k

* two 20 mV tones, coherent over the 64 samples from sample 40
Vcarrier vins vmid SIN(0 20m 250k)
Vtone vmid vbase SIN(0 20m 125k)
Vbase vbase 0 PWL(0 0 {tramp} {vdd/2})
Rin vins vin 1k

* clr held for the first samples; beta = 0, alpha = 12/16
Vclr clrs 0 PWL(0 0 {tramp} {vdd} {tclear} {vdd} {tclear+5n} 0)
Rclr clrs clr 1k
Vlow low 0 0
Vhigh highs 0 PWL(0 0 {tramp} {vdd})
Rhigh highs high 1k
Rb6 low b6 1k
Rb5 low b5 1k
Rb4 low b4 1k
Rb3 low b3 1k
Rb2 low b2 1k
Rb1 low b1 1k
Rb0 low b0 1k
Ra3 high a3 1k
Ra2 high a2 1k
Ra1 low a1 1k
Ra0 low a0 1k

* next-stage loads: 1 pF on each output
XLband vband 0 cap_cmim w=25.8u l=25.8u
XLnotch vnotch 0 cap_cmim w=25.8u l=25.8u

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

