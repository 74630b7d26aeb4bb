* differential schmitt trigger
.subckt soplar_st inp inn nbias out vdd vss

* tail
* five copies of the 10 uA bias unit
xt1 tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xt2 tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xt3 tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xt4 tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xt5 tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair
* 3.5 um2 units for 1.8 mV of pair offset sigma
* l=0.5u keeps the latch swing from pulling the pair current
xm1a left inp s1 vss sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xm1b left inp s1 vss sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
* twice the inp width, part of the idle offset
xm2a right inn tail vss sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xm2b right inn tail vss sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xm2c right inn tail vss sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xm2d right inn tail vss sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
* no neutralising devices: a 150 mV pulse fires at every corner without them, and they
* loaded both latch nodes.

* offset resistor
* one square of rhigh sets most of each threshold: sized with the shifter's 38 um shunt so that the
* pin-referred threshold clears the 50 MHz ripple at ss_cold and stays under 24 mV hot.
* rhigh falls 2300 ppm/K while the current-ratio part rises with temperature.
* w=3u keeps its mismatch near 1.5 % and fits beside the tail row with its dummies.
xr1 s1 tail vss rhigh w=3u l=3.1u

* regenerative loads
* 5 kohm of rppd in each source halves the mirror error of these small units
* left diode
xr3a vdd s3a vss rppd w=0.5u l=10u
xm3a left left s3a vdd sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr3b vdd s3b vss rppd w=0.5u l=10u
xm3b left left s3b vdd sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* right diode, three units for pair headroom
xr4a vdd s4a vss rppd w=0.5u l=10u
xm4a right right s4a vdd sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr4b vdd s4b vss rppd w=0.5u l=10u
xm4b right right s4b vdd sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr4c vdd s4c vss rppd w=0.5u l=10u
xm4c right right s4c vdd sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* right mirror, 6.4u against the right diode's 6u sets utp
xr5a vdd s5a vss rppd w=0.5u l=10u
xm5a left right s5a vdd sg13_lv_pmos w=1.6u l=0.18u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xr5b vdd s5b vss rppd w=0.5u l=10u
xm5b left right s5b vdd sg13_lv_pmos w=1.6u l=0.18u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xr5c vdd s5c vss rppd w=0.5u l=10u
xm5c left right s5c vdd sg13_lv_pmos w=1.6u l=0.18u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xr5d vdd s5d vss rppd w=0.5u l=10u
xm5d left right s5d vdd sg13_lv_pmos w=1.6u l=0.18u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* left mirror, 1.3x the left diode sets ltp close to utp, so the trigger lets go early
* on the decay after a large dip
xr6a vdd s6a vss rppd w=0.65u l=10u
xm6a right left s6a vdd sg13_lv_pmos w=2.6u l=0.18u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xr6b vdd s6b vss rppd w=0.65u l=10u
xm6b right left s6b vdd sg13_lv_pmos w=2.6u l=0.18u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u

* single-ended conversion
* four left units against half a right unit: the node falls as soon as the latch starts
* to flip, which a 150 mV pulse needs at ss_hot.
xm7a mirror left vdd vdd sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7b mirror left vdd vdd sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7c mirror left vdd vdd sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7d mirror left vdd vdd sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 node right vdd vdd sg13_lv_pmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 mirror mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 node mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverter
* one buf_1 and 5 fF of wire
xm11 out node vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12 out node vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
