* bl_lshift: level shifters between the code register (vddd, 1.2 V) and the core (vdd, 3.3 V)
* Needs the kit's standard cells (sg13g2_stdcell.spice) in the deck.

* up-shifter: a vddd bit to a vdd level, same sense
* The cross-coupled pair is weakest at ss -40 C with vddd 1.08 V and vdd 3.6 V: there an hv
* NMOS with 1.08 V on its gate gives 33 uA/um (Vds 1.8 V) and the 0.5/1 um PMOS 59 uA.
.subckt bl_lshift_up a y vdd vddd vss
* complement on the register's supply
Xinv ab a vddd vss sg13g2_inv_1
* pull-downs: 130 uA at the weakest pair, twice the load PMOS
XMn1 xb a vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn2 x ab vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled loads: narrow and long to lose the fight, small gates
XMp1 xb x vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2 x xb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverter: about 60 fF of code switch gates and wire
XMon y xb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMop y xb vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* estimated wire loads
Xwx x vss cparasitic c=2f
Xwxb xb vss cparasitic c=2f
Xwab ab vss cparasitic c=1f
.ends bl_lshift_up

* down-shifter: a vdd phase line to a vddd level, same sense
* No thin-oxide gate sees vdd: the hv stages on vdd take the phase line's swing, and only
* the last hv inverter's output, on vddd, reaches the standard cells. The falling edge, on
* which the register loads, reaches that inverter as a rising edge on its hv NMOS, with
* vdd on the gate; its PMOS has only vddd of drive, 6.5 uA/um at ss -40 C and 1.08 V, on
* the rising edge, which is not timed.
* The enables must not move before the phase line is off (below 10% of vdd), and the
* register and up-shifters take under 1 ns from the down-shifted fall: the fall passes a
* delay stage like those of the clock generator's non-overlap delay first, so that this
* delay tracks the gap that it must fit in.
.subckt bl_lshift_dn a y vdd vddd vss
* inverter on vdd, switching low (1.03 to 1.14 V, a third of vdd, over the corners): its
* output rises once the phase line is near the core's switch thresholds
XMn1 ab a vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp1 ab a vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* delay stage, about 1.7 ns at tt: an inverter into a cap_cmim
XMn2 d ab vss vss sg13_hv_nmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2 d ab vdd vdd sg13_hv_pmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCd d vss cap_cmim w=9u l=9u
* sharpens the stage's ramp
XMn3 e d vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp3 e d vdd vdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* hv inverter on vddd
XMn4 yb e vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp4 yb e vddd vddd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* restores the slow rise, drives the register's clock pins
Xbuf y yb vddd vss sg13g2_buf_2
* estimated wire loads
Xwab ab vss cparasitic c=2f
Xwe e vss cparasitic c=2f
Xwyb yb vss cparasitic c=2f
.ends bl_lshift_dn

* all shifters: bit inputs with suffix l come from the register; b6..b0, a3..a0 and clr go
* to the core; p1 and p2 come from the core, p1l and p2l go to the register's clocks
.subckt bl_lshift b6l b5l b4l b3l b2l b1l b0l a3l a2l a1l a0l clrl p1 p2
+ b6 b5 b4 b3 b2 b1 b0 a3 a2 a1 a0 clr p1l p2l vdd vddd vss
Xub6 b6l b6 vdd vddd vss bl_lshift_up
Xub5 b5l b5 vdd vddd vss bl_lshift_up
Xub4 b4l b4 vdd vddd vss bl_lshift_up
Xub3 b3l b3 vdd vddd vss bl_lshift_up
Xub2 b2l b2 vdd vddd vss bl_lshift_up
Xub1 b1l b1 vdd vddd vss bl_lshift_up
Xub0 b0l b0 vdd vddd vss bl_lshift_up
Xua3 a3l a3 vdd vddd vss bl_lshift_up
Xua2 a2l a2 vdd vddd vss bl_lshift_up
Xua1 a1l a1 vdd vddd vss bl_lshift_up
Xua0 a0l a0 vdd vddd vss bl_lshift_up
Xuclr clrl clr vdd vddd vss bl_lshift_up
Xdp1 p1 p1l vdd vddd vss bl_lshift_dn
Xdp2 p2 p2l vdd vddd vss bl_lshift_dn
* estimated wire loads: enables run across the core to the arrays and to Q
Xwb6 b6 vss cparasitic c=40f
Xwb5 b5 vss cparasitic c=40f
Xwb4 b4 vss cparasitic c=40f
Xwb3 b3 vss cparasitic c=40f
Xwb2 b2 vss cparasitic c=40f
Xwb1 b1 vss cparasitic c=40f
Xwb0 b0 vss cparasitic c=40f
Xwa3 a3 vss cparasitic c=40f
Xwa2 a2 vss cparasitic c=40f
Xwa1 a1 vss cparasitic c=40f
Xwa0 a0 vss cparasitic c=40f
Xwclr clr vss cparasitic c=40f
* register side: the shifters sit beside the register
Xwp1l p1l vss cparasitic c=10f
Xwp2l p2l vss cparasitic c=10f
Xwb6l b6l vss cparasitic c=5f
Xwb5l b5l vss cparasitic c=5f
Xwb4l b4l vss cparasitic c=5f
Xwb3l b3l vss cparasitic c=5f
Xwb2l b2l vss cparasitic c=5f
Xwb1l b1l vss cparasitic c=5f
Xwb0l b0l vss cparasitic c=5f
Xwa3l a3l vss cparasitic c=5f
Xwa2l a2l vss cparasitic c=5f
Xwa1l a1l vss cparasitic c=5f
Xwa0l a0l vss cparasitic c=5f
Xwclrl clrl vss cparasitic c=5f
* phase lines from the core's clock generator to the down-shifters
Xwp1 p1 vss cparasitic c=20f
Xwp2 p2 vss cparasitic c=20f
.ends bl_lshift
