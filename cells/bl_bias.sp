* Constant-gm bias on rppd with start-up, and the wide-swing cascode gate voltages
.subckt bl_bias nbias pbias ncas pcas vdd vss

* core, 5 uA a branch
xmn1 nbias nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 4x the diode, degenerated
xmn2 pbias nbias src vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* about 17 kOhm, sets gm
xr src vss vss rppd w=1u l=64u b=0
* PMOS mirror, 1:1
xmp1 pbias pbias vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 nbias pbias vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ncas: 5 uA into a narrow diode
* The diode's W/L of 0.27 leaves the OTA mirror 0.03 to 0.17 V over its saturation
* voltage over the corners, which held 60 dB down to vref - 0.8 V.
xmp3 ncas pbias vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnc ncas ncas vss vss sg13_hv_nmos w=0.4u l=1.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* pcas: 5 uA out of a narrow diode
xmn3 pcas nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpc pcas pcas vdd vdd sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* The pull-up holds kick high while nbias is dead; the detector pulls it to about
* 7 mV once the core runs, so the starter is off in operation.
xmpu kick vss vdd vdd sg13_hv_pmos w=0.5u l=60u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdet kick nbias vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmst pbias kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias line decoupling
* Every clock edge kicks the eight OTAs' tail and source nodes, which couple into these
* gate lines; the caps hold them still and give the simulator a well-conditioned node.
xcn nbias vss cap_cmim w=26u l=26u
xcp pbias vdd cap_cmim w=26u l=26u
xcnc ncas vss cap_cmim w=18u l=18u
xcpc pcas vdd cap_cmim w=18u l=18u

.ends bl_bias
