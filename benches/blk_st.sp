soplar_st block testbench
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/soplar_st.spice
.include benches/tails.spice
.option method=gear reltol=1e-4

.param rsource=40k cm=0.65 ramp=1u
.param tpulse=2.2u amplitude=0.3
.param tup=2.5u tpeak=4.5u tdown=6.5u peak=0.25

* supplies
* the load buffer has its own source, so st_ua is the cell alone
vst vdd 0 pwl(0 0 {ramp} {vdd})
vload vddload 0 pwl(0 0 {ramp} {vdd})
ibias 0 nbias 10u
* one bias unit, the size of each of the five tail units, so the tail carries 50 uA
xbias nbias nbias 0 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* inputs
* split symmetrically around cm, which ramps with the supply. A 3 ns pulse
* (1 ns edges, 2 ns top) follows, then a slow triangle for the thresholds.
vp sp 0 pwl(0 0 {ramp} {cm}
+ {tpulse} {cm} {tpulse+1n} {cm+amplitude/2} {tpulse+3n} {cm+amplitude/2} {tpulse+4n} {cm}
+ {tup} {cm} {tpeak} {cm+peak/2} {tdown} {cm})
vn sn 0 pwl(0 0 {ramp} {cm}
+ {tpulse} {cm} {tpulse+1n} {cm-amplitude/2} {tpulse+3n} {cm-amplitude/2} {tpulse+4n} {cm}
+ {tup} {cm} {tpeak} {cm-peak/2} {tdown} {cm})
rp sp inp {rsource}
rn sn inn {rsource}

xst inp inn nbias out vdd 0 soplar_st

* a tail unit copied at the tail's own voltages, as extraction renames xt1
xcopy xst.tail nbias soplar_tail_copy

* load
xload buffered out vddload 0 sg13g2_buf_1
cwire out 0 5f

.control
* times below follow ramp, tpulse and tup
save v(sp) v(sn) v(out) v(xst.tail) i(vst) @n.xcopy.xm.nsg13_lv_nmos[vdss]

* power-up, idle and pulse
tran 10p 2.25u
let vid = v(sp) - v(sn)
let margin = v(xst.tail) - @n.xcopy.xm.nsg13_lv_nmos[vdss]
meas tran powerup_out_v find v(out) at=1.9u
meas tran idle_current avg i(vst) from=1.5u to=2.1u
meas tran idle_vdsat find @n.xcopy.xm.nsg13_lv_nmos[vdss] at=2.1u
meas tran vid_top max vid from=2.2u to=2.21u
let vidnorm = vid / vid_top
meas tran t_input when vidnorm=0.5 rise=1 from=2.1u
meas tran t_rise when v(out)=0.6 rise=1 from=2.1u
meas tran t_fall when v(out)=0.6 fall=1 from=2.1u
meas tran tail_margin_v min margin from=2.2u to=2.21u
let st_ua = -idle_current * 1e6
let st_delay_ns = (t_rise - t_input) * 1e9
let st_width_ns = (t_fall - t_rise) * 1e9

* results
* printed before the second run, which makes a new current plot
echo
echo "st_delay_ns = $&st_delay_ns"
echo "st_width_ns = $&st_width_ns"
echo "st_ua = $&st_ua"
echo "tail_margin_v = $&tail_margin_v"
echo "tail_vdsat_v = $&idle_vdsat"
echo "powerup_out_v = $&powerup_out_v"

* thresholds from the slow triangle
tran 1n 7u
let vid = v(sp) - v(sn)
meas tran utp_v find vid when v(out)=0.6 rise=1 from=2.5u
meas tran ltp_v find vid when v(out)=0.6 fall=1 from=2.5u
let utp_mv = utp_v * 1e3
let ltp_mv = ltp_v * 1e3
echo "utp_mv = $&utp_mv"
echo "ltp_mv = $&ltp_mv"
.endc
.end
