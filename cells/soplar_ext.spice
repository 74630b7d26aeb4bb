* single-ended-to-differential signal extractor

* unit inverter: 1.2 um2 nmos and 1.4 um2 pmos hold the trip-point sigma near 1.8 mV,
* the wide pmos leans the trip point towards vdd for the pair's headroom
.subckt soplar_ext_unit in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=4u l=0.35u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn out in vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends

* coupling capacitor and main inverter, four units so the layout can interleave them with the replica.
* 1.6 pF, because the supply path through the inverter's own pmos cancels much of what it couples
.subckt soplar_ext_amp in gate out vdd vss
* top plate on the gate keeps the bottom plate's substrate load on the shifter
xcin gate in cap_cmim w=33u l=33u
xu1 gate out vdd vss soplar_ext_unit
xu2 gate out vdd vss soplar_ext_unit
xu3 gate out vdd vss soplar_ext_unit
xu4 gate out vdd vss soplar_ext_unit
.ends

* feedback: about 100 kohm of rhigh sets the high-pass corner and the bias; the
* small capacitor sets the gain with the coupling capacitor, within the loop gain that the
* four units give
.subckt soplar_ext_fb out gate vss
xrf out gate vss rhigh w=0.5u l=33u
xcf gate out cap_cmim w=1.5u l=1.5u
.ends

.subckt soplar_ext in nbias pbias outp outn vdd vss
xamp in gate main vdd vss soplar_ext_amp
xfb main gate vss soplar_ext_fb

* replica trip point, a quarter of the main inverter
xrep ref ref vdd vss soplar_ext_unit

* pair in weak inversion: gm/id near 20 and 0.34 V of vgs at ss, -20 C
xmpa outn main tail vss sg13_lv_nmos w=16u l=0.5u ng=2 as=2.72p ad=1.6p ps=18.72u pd=9.6u
xmpb outp ref tail vss sg13_lv_nmos w=16u l=0.5u ng=2 as=2.72p ad=1.6p ps=18.72u pd=9.6u
* off dummies that close the pair's diffusion, two on each side's drains, so that every input finger has a
* gate beside it and each output the same junctions; their gates and far sides sit on vss, away from the signal
xdpa outn vss vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=2.72p ad=0 ps=18.72u pd=0
xdpb outp vss vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=2.72p ad=0 ps=18.72u pd=0
* tail, four bias units (40 uA)
xmt1 tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmt2 tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmt3 tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmt4 tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* loads: a diode with half of the side's current, so the pair gain is near 2
xmdn outn outn vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=2.04p ad=1.2p ps=14.72u pd=7.2u
xmdp outp outp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=2.04p ad=1.2p ps=14.72u pd=7.2u
* off dummies of the diodes, as for the pair, their gates and far sides on vdd
xddn outn vdd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=2.04p ad=0 ps=14.72u pd=0
xddp outp vdd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=2.04p ad=0 ps=14.72u pd=0
* one bias unit beside each diode; long, so its mismatch reaches the input at a third of its sigma
xmsn outn pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsp outp pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* differential clamp: a side that turns off rises by at most its source current over this
* resistor, so the outputs come back within the next half bit after a large dip
xrd outp outn vss rppd w=0.5u l=100u
.ends
