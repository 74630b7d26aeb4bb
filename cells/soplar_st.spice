* soplar_st differential schmitt trigger
.subckt soplar_st inp inn nbias out vdd vss

* tail, four units copied from the 10 uA bias diode
xt1 tail nbias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt2 tail nbias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt3 tail nbias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt4 tail nbias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* l=0.3u keeps the threshold low for tail headroom, w=3u keeps inp near 6 fF
* (0.25 ns behind 40 kohm)
xm1 left inp tail vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* two units against one on inp, about 60 mV of built-in offset toward the idle state
xm2a right inn tail vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2b right inn tail vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* kickback neutralization
* each device is half an input unit with drain and source tied, so its overlap
* matches the gate-drain overlap it cancels. Without them the latch swing couples
* back into the 40 kohm source and a 150 mV pulse is missed.
xc1 right inp right vss sg13_lv_nmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc2a left inn left vss sg13_lv_nmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc2b left inn left vss sg13_lv_nmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* regenerative loads
* minimum length and small diodes keep the latch nodes light
xm3 left left vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 right right vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4.6x the right diode sets utp, where the inp current reaches 4.6x the inn current
xm5 left right vdd vdd sg13_lv_pmos w=4.6u l=0.13u as=1.564p ad=1.564p ps=9.88u pd=9.88u
* equal to the left diode, so the release (ltp) comes where the pair currents balance
xm6 right left vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* single-ended conversion
* 2x mirror of the left diode, so the pull-down wins quickly over xm8
xm7 mirror left vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1x mirror of the right diode, holds node high at idle
xm8 node right vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1:1 mirror, about 0.3 V of overdrive at the 70 uA pulse current
xm9 mirror mirror vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 node mirror vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter
* sized for one buf_1 input and 5 fF of wire
xm11 out node vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12 out node vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cw1 left vss 3f
cw2 right vss 3f
cw3 tail vss 2f
cw4 mirror vss 2f
cw5 node vss 2f
.ends
