.subckt soplar_tx tx_in sink vdd vss

* input buffer
* small, so the 50 ohm source sees about 2 fF
xm_in_n tx_b tx_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_in_p tx_b tx_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the first stage, it drives the xnor and the line driver
xm_buf_n tx_a tx_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_buf_p tx_a tx_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* delay line driver
* Its on-resistance (under 1 kohm) is small beside the 10.3 kohm line resistor,
* so its corner spread hardly moves the delay.
xm_drive_n line_in tx_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_drive_p line_in tx_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rc delay
* 10.3 kohm, rppd for its low tempco
xr_line line_in ramp vss rppd w=1u l=39.5u
* Split the ramp capacitor about 40/60 between vdd and vss. The pulse itself
* pulls vdd down by about 0.2 V, and the part on vdd carries the ramp along with
* the vdd/2 threshold below, so rising and falling pulses come out equally wide.
* With all of it on vss they differed by 0.4 ns.
xc_ramp_vdd ramp vdd cap_cmim w=7.6u l=7.6u
xc_ramp_vss ramp vss cap_cmim w=9.3u l=9.3u

* ramp threshold
* Near vdd/2 on the dipped supply both devices have little overdrive, so the
* first stage is wide and drives only a small second stage to keep its lag short.
xm_th1_n th_1 ramp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_th1_p th_1 ramp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* minimum size, the load is the schmitt input only
xm_th2_n sharp th_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_th2_p sharp th_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* schmitt trigger
* Hysteresis of about 0.25 V (thresholds near 0.61 and 0.40 of vdd) rejects a
* partial glitch on sharp when the supply steps back at the end of the pulse.
* n1, n2, p1 and p2 are small for the minimum stage driving them, p at twice n.
xm_st_n1 st_n sharp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_st_n2 dly sharp st_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* feedback, half of n1 sets the upper threshold
xm_st_n3 vdd dly st_n vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xm_st_p1 st_p sharp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_st_p2 dly sharp st_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* feedback, half of p1 sets the lower threshold
xm_st_p3 vss dly st_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delayed complement
* minimum size, it drives two xnor gates
xm_dly_n dly_b dly vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_dly_p dly_b dly vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* xnor, low while tx_a and dly differ
* all eight at minimum logic size, the load is the first driver stage only
xm_xn_n1 pulse_b tx_a xn_1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_xn_n2 xn_1 dly_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_xn_n3 pulse_b tx_b xn_2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_xn_n4 xn_2 dly vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_xn_p1 xp_1 tx_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_xn_p2 pulse_b dly_b xp_1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_xn_p3 xp_2 tx_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_xn_p4 pulse_b dly xp_2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* driver chain
* taper of about three per stage from the xnor to the 80 um sink gate
xm_drv1_n drv_1 pulse_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_drv1_p drv_1 pulse_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_drv2_n drv_2 drv_1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_drv2_p drv_2 drv_1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_drv3_n gate drv_2 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_drv3_p gate drv_2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* current sink
* 80 um keeps the on-resistance near 12 ohm at tt, small beside the 170 ohm rppd
xm_sink drain gate vss vss sg13_lv_nmos w=80u l=0.13u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
* 170 ohm sets 5.1 mA at ss, 1.08 V, 85 C, the weakest corner, for 40 to 44 mV at the
* near-end pin; tt gives 6.4 mA and ff, 1.32 V, 85 C 7.7 mA
* 20 um wide for the 9 mA peak
xr_sink sink drain vss rppd w=20u l=12.6u

* wire loads
xc_wire_tx_a tx_a vss cparasitic c=3f
xc_wire_tx_b tx_b vss cparasitic c=3f
xc_wire_ramp ramp vss cparasitic c=2f
xc_wire_th_1 th_1 vss cparasitic c=1f
xc_wire_sharp sharp vss cparasitic c=1f
xc_wire_dly dly vss cparasitic c=2f
xc_wire_dly_b dly_b vss cparasitic c=2f
xc_wire_gate gate vss cparasitic c=5f
xc_wire_drain drain vss cparasitic c=5f

.ends soplar_tx
