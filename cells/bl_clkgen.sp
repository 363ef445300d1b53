* bl_clkgen two-phase non-overlapping clock generator
* Every gate transition that follows another on a clock edge costs the simulator its own
* cluster of time points, so each phase has as few gates in series as the timing allows: the
* non-overlap is one slow edge in the feedback, not a chain of delay stages, and the early
* and late lines are driven side by side from one node, only their opening order apart.

* small inverter
.subckt bl_clkgen_inv a y vdd vss
xn y a vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* hv PMOS about three times weaker
xp y a vdd vdd sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends bl_clkgen_inv

* two-input NOR
.subckt bl_clkgen_nor a b y vdd vss
xna y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb y b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series pair, six times the NMOS
xpa m a vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 as=1.14p ad=2.04p ps=7.52u pd=13.36u
xpb y b m vdd sg13_hv_pmos w=6u l=0.4u ng=2 as=1.14p ad=2.04p ps=7.52u pd=13.36u
* The stack node floats while both inputs are high; its own cap keeps the simulator's
* charge error there to millivolts (without it the node ran to -6 V and the run stopped).
xcm m vdd cap_cmim w=4u l=4u
.ends bl_clkgen_nor

* line driver, 1 pF of switch gates
.subckt bl_clkgen_drv a y vdd vss
* 1.6 to 2.7 ns edges over the corners
xn y a vss vss sg13_hv_nmos w=3u l=0.45u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xp y a vdd vdd sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
.ends bl_clkgen_drv

* late-line delay: a starved PMOS charges the cap, a wide NMOS empties it
.subckt bl_clkgen_late a y vdd vss
* narrow, so that the late lines rise with the early ones, not ahead of them
xn y a vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* early-to-late fall about 3 ns at tt
xp y a vdd vdd sg13_hv_pmos w=1u l=1.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc y vss cap_cmim w=8u l=8u
.ends bl_clkgen_late

* non-overlap delay: a starved NMOS empties the cap that the other phase's NOR reads, a wide
* PMOS fills it again
.subckt bl_clkgen_gap a y vdd vss
* about 12.7 ns of non-overlap at tt and 7 ns at ff 3.6 V -40 C, the fastest crossing
xn y a vss vss sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc y vss cap_cmim w=12u l=12u
.ends bl_clkgen_gap

* one phase: NOR, early line pair, late line pair, feedback
* The lines rise together. On the way out the early pair falls first and the late pair
* follows once the late node has charged; the feedback holds the other phase's NOR until the
* gap node has emptied after that.
* Each complement line lags its true line by one inverter, as the switches' charge
* cancellation was sized for.
.subckt bl_clkgen_phase in fbin fbout t c te ce nb vdd vss
xnor in fbin n vdd vss bl_clkgen_nor
* The NOR's output starts every line's rise. Left light, it snapped at the end of the quiet
* gap while the simulator's step was still long, and whole-core runs stopped there.
xcn n vss cap_cmim w=5u l=5u
xi1 n nb vdd vss bl_clkgen_inv
xi2 nb nbb vdd vss bl_clkgen_inv
xde nb te vdd vss bl_clkgen_drv
xdeb nbb ce vdd vss bl_clkgen_drv
xlate n l vdd vss bl_clkgen_late
xi3 l lb vdd vss bl_clkgen_inv
xi4 lb ls vdd vss bl_clkgen_inv
xi5 ls lsb vdd vss bl_clkgen_inv
xdl ls t vdd vss bl_clkgen_drv
xdlb lsb c vdd vss bl_clkgen_drv
* the gap counts from the late complement line's own rise
xgap c fbout vdd vss bl_clkgen_gap
.ends bl_clkgen_phase

* delay stage: an inverter into a cap_cmim, about 1.7 ns at tt
.subckt bl_clkgen_stage a y vdd vss
xn y a vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_hv_pmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc y vss cap_cmim w=9u l=9u
.ends bl_clkgen_stage

* p2r's driver: the line carries only Q's top-plate pair
.subckt bl_clkgen_rdrv a y vdd vss
xn y a vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp y a vdd vdd sg13_hv_pmos w=4.5u l=0.4u ng=1 as=1.53p ad=1.53p ps=7.68u pd=7.68u
.ends bl_clkgen_rdrv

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
* 9 um square: about 190 ns at tt
xcs s vss cap_cmim w=9u l=9u
xs1 s d1 vdd vss bl_clkgen_stage
xs2 d1 d2 vdd vss bl_clkgen_stage
xnor eb d2 rn vdd vss bl_clkgen_nor
xi1 rn rnb vdd vss bl_clkgen_inv
xdr rnb r vdd vss bl_clkgen_rdrv
xdrb rn rb vdd vss bl_clkgen_rdrv
.ends bl_clkgen_reset

.subckt bl_clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2r p2rb pbias vdd vss
* phase 1 while clk is high, phase 2 while low; phase 2's NOR takes clk itself
xin clk clkb vdd vss bl_clkgen_inv
xph1 clkb fb2 fb1 p1 p1b p1e p1eb nb1 vdd vss bl_clkgen_phase
xph2 clk fb1 fb2 p2 p2b p2e p2eb nb2 vdd vss bl_clkgen_phase
xres nb2 p2r p2rb pbias vdd vss bl_clkgen_reset
.ends bl_clkgen
