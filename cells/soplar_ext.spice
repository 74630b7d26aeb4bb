* single-ended-to-differential signal extractor

* unit inverter: short nmos lifts the trip point for the pair's headroom,
* wide pmos leans the trip point towards vdd (m near 0.5)
.subckt soplar_ext_unit in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn out in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends

* coupling capacitor and main inverter, four units so the layout can interleave them with the replica
.subckt soplar_ext_amp in gate out vdd vss
* top plate on the gate keeps the bottom plate's substrate load on the shifter
xcin gate in cap_cmim w=14u l=14u
xu1 gate out vdd vss soplar_ext_unit
xu2 gate out vdd vss soplar_ext_unit
xu3 gate out vdd vss soplar_ext_unit
xu4 gate out vdd vss soplar_ext_unit
cwg gate vss 3f
cwo out vss 5f
.ends

* feedback: the capacitor ratio sets the pulse gain, rhigh with it the 30 MHz corner
.subckt soplar_ext_fb out gate vss
xrf out gate vss rhigh w=0.5u l=100u
xcf gate out cap_cmim w=3.3u l=3.3u
.ends

.subckt soplar_ext in nbias pbias outp outn vdd vss
xamp in gate main vdd vss soplar_ext_amp
xfb main gate vss soplar_ext_fb

* replica trip point, a quarter of the main inverter
xrep ref ref vdd vss soplar_ext_unit
cwr ref vss 3f

* pair: main side pulls outn down during a pulse, outp rises
xmpa outn main tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb outp ref tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail, four bias units (40 uA)
xmt1 tail nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2 tail nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt3 tail nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt4 tail nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* loads: a diode with a third of the side's current, so the pair gain is near 3
xmdn outn outn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdp outp outp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mirror sources beside each diode, four bias units (13.3 uA) per side
xmsn1 outn pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn2 outn pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn3 outn pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn4 outn pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp1 outp pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp2 outp pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp3 outp pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp4 outp pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwt tail vss 5f
cwm main vss 5f
.ends
