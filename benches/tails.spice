* copy of one tail unit for the tail margin rows. Extraction renames the drawn cells' devices,
* so the benches can't read a tail's own vdss. The copy has the unit's size (the extractor's
* and the Schmitt trigger's tail units are both 10 um by 1 um) and sees the unit's own gate and
* drain voltages through voltage-controlled sources, which draw nothing from the circuit, so
* its vdss is the tail's.
.subckt soplar_tail_copy tail nbias
eg g 0 nbias 0 1
ed d 0 tail 0 1
xm d g 0 0 sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends
