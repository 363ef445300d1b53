* Folded-cascode OTA, NMOS input, single-ended through a low-voltage NMOS mirror
.subckt bl_ota inp inn out nbias pbias ncas pcas vdd vss

* tail, 6x the bias diode (30 uA)
xmtail tail nbias vss vss sg13_hv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* input pair, near weak inversion for gm/Id
* L = 0.7u keeps its ro from capping the gain of the PMOS side.
xmin1 fold1 inp tail vss sg13_hv_nmos w=48u l=0.7u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xmin2 fold2 inn tail vss sg13_hv_nmos w=48u l=0.7u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* fold sources, 6x the bias diode, long for ro
xmpsrc1 fold1 pbias vdd vdd sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmpsrc2 fold2 pbias vdd vdd sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* PMOS cascodes
* L = 0.6u trades gain against the fold-node pole, which sets the phase margin.
xmpcas1 mirror pcas fold1 vdd sg13_hv_pmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmpcas2 out pcas fold2 vdd sg13_hv_pmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* NMOS cascodes, long for gain
xmncas1 mirror ncas sink1 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmncas2 out ncas sink2 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* mirror, small gate area
* Kept at 6u/1u: a 8u/2u mirror put its pole near 140 MHz and cost 10 deg of margin.
xmnmir1 sink1 mirror vss vss sg13_hv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmnmir2 sink2 mirror vss vss sg13_hv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* output compensation, 0.25 pF
* Sets the margin with a 0.3 pF load in unity feedback; the 2 pF settling loses about 5%.
xcc out vss cap_cmim w=13u l=13u

.ends bl_ota
