* bl_clkgen two-phase non-overlapping clock generator

* chain inverter
.subckt bl_clkgen_inv a y vdd vss
xn y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends bl_clkgen_inv

* two-input NOR
.subckt bl_clkgen_nor a b y vdd vss
xna y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series pair, twice the inverter PMOS
xpa m a vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb y b m vdd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* The stack node floats while both inputs are high; its own cap keeps the simulator's
* charge error there to millivolts (without it the node ran to -6 V and the run stopped).
xcm m vdd cap_cmim w=4u l=4u
.ends bl_clkgen_nor

* two-input NAND
.subckt bl_clkgen_nand a b y vdd vss
xpa y a vdd vdd sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb y b vdd vdd sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna y a m vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb m b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm m vss cap_cmim w=4u l=4u
.ends bl_clkgen_nand

* predriver
.subckt bl_clkgen_pre a y vdd vss
xn y a vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp y a vdd vdd sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends bl_clkgen_pre

* line driver, 1 pF of switch gates
.subckt bl_clkgen_drv a y vdd vss
* 1.6 to 2.6 ns edges over the corners
xn y a vss vss sg13_hv_nmos w=3u l=0.45u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* hv PMOS about three times weaker
xp y a vdd vdd sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
.ends bl_clkgen_drv

* true and complement lines from a node and its inverse
* The complement lags by one inverter delay, well inside the line's edge.
.subckt bl_clkgen_pair x xb t c vdd vss
xt1 x t1 vdd vss bl_clkgen_pre
xt2 t1 t vdd vss bl_clkgen_drv
xc1 xb c1 vdd vss bl_clkgen_pre
xc2 c1 c vdd vss bl_clkgen_drv
.ends bl_clkgen_pair

* delay stage: an inverter into a cap_cmim, about 1.7 ns at tt
* The delays are inverter chains. An RC node ramping slowly through a weak inverter's
* threshold stalled the simulator's time step in whole-core runs.
.subckt bl_clkgen_stage a y vdd vss
xn y a vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_hv_pmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc y vss cap_cmim w=9u l=9u
.ends bl_clkgen_stage

* non-overlap delay, four stages
.subckt bl_clkgen_dlyno a y vdd vss
xs1 a d1 vdd vss bl_clkgen_stage
xs2 d1 d2 vdd vss bl_clkgen_stage
xs3 d2 d3 vdd vss bl_clkgen_stage
xs4 d3 y vdd vss bl_clkgen_stage
.ends bl_clkgen_dlyno

* early-to-late delay, one stage
.subckt bl_clkgen_dlyel a y vdd vss
xs1 a y vdd vss bl_clkgen_stage
.ends bl_clkgen_dlyel

* one phase: NOR, non-overlap delay, early line, late line
* The late line rises with the early line and falls two stages after it: only the
* opening edge needs the order, for bottom-plate sampling.
.subckt bl_clkgen_phase in fbin fbout t c te ce e eb vdd vss
xnor in fbin n vdd vss bl_clkgen_nor
xi1 n nb vdd vss bl_clkgen_inv
xd1 nb r1 vdd vss bl_clkgen_dlyno
xi2 r1 e vdd vss bl_clkgen_inv
xi3 e eb vdd vss bl_clkgen_inv
xpe e eb te ce vdd vss bl_clkgen_pair
xd2 eb r2b vdd vss bl_clkgen_dlyel
xi5 r2b r2 vdd vss bl_clkgen_inv
xlate eb r2 l vdd vss bl_clkgen_nand
xi4 l lb vdd vss bl_clkgen_inv
xpl l lb t c vdd vss bl_clkgen_pair
* the feedback leaves before the drivers, whose delays are equal in both phases
xi6 lb fbout vdd vss bl_clkgen_inv
.ends bl_clkgen_phase

* Q's sampling line p2r and its complement: high from the start of phi2 until a
* bias-tracking delay has run out, so that Q's settling time follows the OTA currents
* A starved PMOS ramps the timing node from the phase's start. Two delay stages sharpen the
* ramp into an ordinary edge before it reaches a gate: a small node switched by a slow
* ramp, or a latch that snaps, made the simulator's Newton steps run away.
.subckt bl_clkgen_reset eb r rb pbias vdd vss
xpsrc s eb src vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a quarter of the bias branch, about 1.25 uA at tt
xpbias src pbias vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnrst s eb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 9 um square: about 150 ns at tt
xcs s vss cap_cmim w=9u l=9u
xs1 s d1 vdd vss bl_clkgen_stage
xs2 d1 d2 vdd vss bl_clkgen_stage
xnor eb d2 rn vdd vss bl_clkgen_nor
xi1 rn rnb vdd vss bl_clkgen_inv
* true and complement, for Q's top-plate pair
xpair rn rnb r rb vdd vss bl_clkgen_pair
.ends bl_clkgen_reset

.subckt bl_clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2r p2rb pbias vdd vss
xin1 clk clkb vdd vss bl_clkgen_inv
xin2 clkb clkd vdd vss bl_clkgen_inv
* phase 1 while clk is high, phase 2 while low
xph1 clkb fb2 fb1 p1 p1b p1e p1eb e1 eb1 vdd vss bl_clkgen_phase
xph2 clkd fb1 fb2 p2 p2b p2e p2eb e2 eb2 vdd vss bl_clkgen_phase
xres eb2 p2r p2rb pbias vdd vss bl_clkgen_reset
.ends bl_clkgen
