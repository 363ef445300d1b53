* benlat bench top: the IP with its code register, powered up from rest, with rst_n, ld and
* the code inputs at vddd levels, each through its source impedance. Included by the carrier
* bench; the including deck gives vdd, vddd, the code levels b6v..b0v, a3v..a0v (0 or
* {vddd}), tclear (rst_n's release) and tload (ld's rise), and drives vin itself.
.include ../cells/benlat.sp
.include bench_power.sp

* KLU in place of Sparse, as in the core's bench body (core_bench.sp)
.option klu

Xtop vin vref clk rst_n ld bin6 bin5 bin4 bin3 bin2 bin1 bin0 ain3 ain2 ain1 ain0 vband vnotch
+ vdd vddd 0 benlat

* register supply
Vdigital vdigital 0 PWL(0 0 {tramp} {vddd})
Rdigital vdigital vddd 2
Cdigital vddd 0 1n

* rst_n low for the first samples; the register holds clr until the second p2 fall after
* rst_n rises, and loads no code before that
Vrst rsts 0 PWL(0 0 {tclear} 0 {tclear+5n} {vddd})
Rrst rsts rst_n 1k

* ld high for two samples, rising early in phi1, as a host changes it after clk's rise
Vld lds 0 PWL(0 0 {tload} 0 {tload+5n} {vddd} {tload+2u} {vddd} {tload+2u+5n} 0)
Rld lds ld 1k

* code inputs as static levels, risen with the register's supply
Vbin6 bin6s 0 PWL(0 0 {tramp} {b6v})
Vbin5 bin5s 0 PWL(0 0 {tramp} {b5v})
Vbin4 bin4s 0 PWL(0 0 {tramp} {b4v})
Vbin3 bin3s 0 PWL(0 0 {tramp} {b3v})
Vbin2 bin2s 0 PWL(0 0 {tramp} {b2v})
Vbin1 bin1s 0 PWL(0 0 {tramp} {b1v})
Vbin0 bin0s 0 PWL(0 0 {tramp} {b0v})
Vain3 ain3s 0 PWL(0 0 {tramp} {a3v})
Vain2 ain2s 0 PWL(0 0 {tramp} {a2v})
Vain1 ain1s 0 PWL(0 0 {tramp} {a1v})
Vain0 ain0s 0 PWL(0 0 {tramp} {a0v})
Rbin6 bin6s bin6 1k
Rbin5 bin5s bin5 1k
Rbin4 bin4s bin4 1k
Rbin3 bin3s bin3 1k
Rbin2 bin2s bin2 1k
Rbin1 bin1s bin1 1k
Rbin0 bin0s bin0 1k
Rain3 ain3s ain3 1k
Rain2 ain2s ain2 1k
Rain1 ain1s ain1 1k
Rain0 ain0s ain0 1k
