* benlat bench supplies: the power-up from rest, supply, reference and clock, each through
* its source impedance, and the next stage's loads on vband and vnotch. Included by
* core_bench.sp and top_bench.sp; the including deck gives vdd.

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

* next-stage loads: 1 pF on each output
XLband vband 0 cap_cmim w=25.8u l=25.8u
XLnotch vnotch 0 cap_cmim w=25.8u l=25.8u

