* benlat bench core: the IP powered up from rest, its supply, reference, clock, clr and code
* sources, each through its source impedance, and the next stage's loads. Included by the
* impulse and carrier benches; the including deck gives vdd, the code levels b6v..b0v,
* a3v..a0v, and drives vin itself.
.include ../cells/benlat_core.sp

* Power-up: every source rises from 0 over tramp and the run starts from rest (uic), as the
* chip does. A DC operating point of the whole core, with its latching clock generator
* and self-biased bias, failed every gmin and source step at slow_cold and left the run
* crawling (doc/failures/core-operating-point.rst).
.param tramp=1u

* Time steps of at most 2.5 ns through the power-up: this source's edges are breakpoints of
* the simulator and it drives nothing but its own resistor. With steps of up to 25 ns there,
* the delay chains switching at a supply near 1.4 V stopped whole-core runs
* (doc/failures/core-timestep-nan.rst).
Vstep vstep 0 PULSE(0 1m 0 2.5n 2.5n 0 5n {tramp/5n})
Rstep vstep 0 1meg

Xcore vin vref clk clr b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 vband vnotch p1 p2 vdd 0 benlat_core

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

* clr held for the first samples; codes as static levels, risen with the supply
Vclr clrs 0 PWL(0 0 {tramp} {vdd} {tclear} {vdd} {tclear+5n} 0)
Rclr clrs clr 1k
Vb6 b6s 0 PWL(0 0 {tramp} {b6v})
Vb5 b5s 0 PWL(0 0 {tramp} {b5v})
Vb4 b4s 0 PWL(0 0 {tramp} {b4v})
Vb3 b3s 0 PWL(0 0 {tramp} {b3v})
Vb2 b2s 0 PWL(0 0 {tramp} {b2v})
Vb1 b1s 0 PWL(0 0 {tramp} {b1v})
Vb0 b0s 0 PWL(0 0 {tramp} {b0v})
Va3 a3s 0 PWL(0 0 {tramp} {a3v})
Va2 a2s 0 PWL(0 0 {tramp} {a2v})
Va1 a1s 0 PWL(0 0 {tramp} {a1v})
Va0 a0s 0 PWL(0 0 {tramp} {a0v})
Rb6 b6s b6 1k
Rb5 b5s b5 1k
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
Ra3 a3s a3 1k
Ra2 a2s a2 1k
Ra1 a1s a1 1k
Ra0 a0s a0 1k

* next-stage loads: 1 pF on each output
XLband vband 0 cap_cmim w=25.8u l=25.8u
XLnotch vnotch 0 cap_cmim w=25.8u l=25.8u

