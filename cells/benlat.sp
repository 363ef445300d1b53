* benlat: the filter IP, the core with its code register and level shifters
* bl_coef (the register's gate netlist) and bl_lshift are leaf cells of the configuration:
* the deck's netlist brings them with the kit's standard cells that they use.
.include benlat_core.sp

.subckt benlat vin vref clk rst_n ld bin6 bin5 bin4 bin3 bin2 bin1 bin0 ain3 ain2 ain1 ain0
+ vband vnotch vdd vddd vss
Xcore vin vref clk clr b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 vband vnotch p1 p2 vdd vss benlat_core

* code register on vddd, clocked by the phase lines shifted down: bin loads on p1's fall,
* ain on p2's fall
Xreg rst_n ld bin6 bin5 bin4 bin3 bin2 bin1 bin0 ain3 ain2 ain1 ain0 p1l p2l
+ b6l b5l b4l b3l b2l b1l b0l a3l a2l a1l a0l clrl vddd vss bl_coef

* shifters: code bits and clr up to vdd, p1 and p2 down to vddd
Xshift b6l b5l b4l b3l b2l b1l b0l a3l a2l a1l a0l clrl p1 p2
+ b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 clr p1l p2l vdd vddd vss bl_lshift

* the wire loads of the nets between the core, the register and the shifters are in
* bl_lshift, so that its bench carries them too
.ends benlat
