* benlat bench core: benlat_core powered up from rest with its clr and code sources, each
* through its source impedance. Included by the impulse, top-code and carrier benches; the including
* deck gives vdd, the code levels b6v..b0v, a3v..a0v, tclear, and drives vin itself.
.include ../cells/benlat_core.sp
.include bench_power.sp

* KLU in place of Sparse: the matrix factor takes about a quarter less time (eight 24-clock
* runs side by side at tt, doc/design.rst, Time points), with the same time points
.option klu

Xcore vin vref clk clr b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 vband vnotch p1 p2 vdd 0 benlat_core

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
