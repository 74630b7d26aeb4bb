* bias mirrors fed from the 10 uA bench reference
.subckt soplar_bias ibias nb_ext nb_st pb_ext vdd vss
* reference diode, the unit of every nmos tail
xmref ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* about 1 kohm with the line capacitor below filters bench noise off the tails
xrext ibias nb_ext vss rppd w=1u l=4u
xcext nb_ext vss cap_cmim w=10u l=10u

* load-source line
* one unit mirrored into the pmos load-source diode
xmleg pb_ext nb_ext vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* the pmos unit, copied once into each of the extractor's load sources
xmpd pb_ext pb_ext vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* load sources must see a constant gate-source voltage while the supply dips
xcpb vdd pb_ext cap_cmim w=10u l=10u

* schmitt reference
* a quarter unit of current into a tail unit over about 12 kohm of rhigh. The tail units
* then run near 10 uA at ss, -20 C, more when cold and less when hot, so the trigger's
* thresholds follow the extractor's gain, which falls with temperature. More degeneration
* took the tail out of saturation at ss, -20 C.
xmps nsd pb_ext vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsd nsd nsd sdeg vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrt sdeg vss vss rhigh w=1u l=9u
* filtered, so the trigger's kickback stays off the reference
xrst nsd nb_st vss rhigh w=0.5u l=20u
xcst nb_st vss cap_cmim w=10u l=10u

cw1 nb_ext vss 10f
cw2 pb_ext vss 10f
cw3 nb_st vss 10f
.ends
