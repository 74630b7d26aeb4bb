* copies of one tail unit of the extractor and of the Schmitt trigger for the tail margin rows.
* Extraction renames the drawn cells' devices, so the benches can't read a tail's own vdss.
* Each copy has the unit's size and sees the unit's own gate and drain voltages through
* voltage-controlled sources, which draw nothing from the receiver, so its vdss is the tail's.
.subckt soplar_tail_copies ext_tail nb_ext st_tail nb_st
egx gx 0 nb_ext 0 1
edx dx 0 ext_tail 0 1
xmx dx gx 0 0 sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
egs gs 0 nb_st 0 1
eds ds 0 st_tail 0 1
xms ds gs 0 0 sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends
