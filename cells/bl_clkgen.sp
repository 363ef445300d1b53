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
.ends bl_clkgen_nor

* always-on gate in the complement path, matching one inverter delay
.subckt bl_clkgen_pass a y vdd vss
xn a vdd y vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp a vss y vdd sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends bl_clkgen_pass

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

* true and complement line pair from an active-low node
.subckt bl_clkgen_pair xb t c vdd vss
xt1 xb t1 vdd vss bl_clkgen_inv
xt2 t1 t2 vdd vss bl_clkgen_pre
xt3 t2 t vdd vss bl_clkgen_drv
xc1 xb c1 vdd vss bl_clkgen_pass
xc2 c1 c2 vdd vss bl_clkgen_pre
xc3 c2 c vdd vss bl_clkgen_drv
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

* early-to-late delay, two stages
.subckt bl_clkgen_dlyel a y vdd vss
xs1 a d1 vdd vss bl_clkgen_stage
xs2 d1 y vdd vss bl_clkgen_stage
.ends bl_clkgen_dlyel

* one phase: NOR, non-overlap delay, early line, early-to-late delay, late line
.subckt bl_clkgen_phase in fbin fbout t c te ce vdd vss
xnor in fbin n vdd vss bl_clkgen_nor
xi1 n nb vdd vss bl_clkgen_inv
xd1 nb r1 vdd vss bl_clkgen_dlyno
xi2 r1 e vdd vss bl_clkgen_inv
xi3 e eb vdd vss bl_clkgen_inv
xpe eb te ce vdd vss bl_clkgen_pair
xd2 eb r2 vdd vss bl_clkgen_dlyel
xi4 r2 l vdd vss bl_clkgen_inv
xi5 l lb vdd vss bl_clkgen_inv
xpl lb t c vdd vss bl_clkgen_pair
* the feedback leaves before the drivers, whose delays are equal in both phases
xi6 lb fbout vdd vss bl_clkgen_inv
.ends bl_clkgen_phase

.subckt bl_clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
xin1 clk clkb vdd vss bl_clkgen_inv
xin2 clkb clkd vdd vss bl_clkgen_inv
* phase 1 while clk is high, phase 2 while low
xph1 clkb fb2 fb1 p1 p1b p1e p1eb vdd vss bl_clkgen_phase
xph2 clkd fb1 fb2 p2 p2b p2e p2eb vdd vss bl_clkgen_phase
.ends bl_clkgen
