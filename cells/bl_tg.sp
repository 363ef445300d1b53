* bl_tg transmission gate
.subckt bl_tg a b en enb vdd vss
* Ron at most 1.91 kOhm over 0.7 to 2.6 V at ss 3.0 V -40 C, worst near 1.9 V
xn a en b vss sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* hv PMOS about four times weaker
xp a enb b vdd sg13_hv_pmos w=5.6u l=0.4u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
.ends bl_tg
