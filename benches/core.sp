SOPLAR core delay for a 100 mV, 3 ns dip at the input through 1 kohm
.include cells/soplar_bias.spice

.param dip=0.1 mid={vdd/2}

vsup vdd 0 dc {vdd}
vsrc src 0 pwl(0 {mid} 150n {mid} 151n {mid-dip} 153n {mid-dip} 154n {mid})
rsrc src in 1k
iref 0 ibias 10u
xbias ibias nb_ext nb_st pb_ext vdd 0 soplar_bias
xcore in nb_ext pb_ext nb_st out vdd 0 soplar_core
xload buffered out vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
save v(in) v(out) v(vdd)
tran 20p 250n 0 20p
meas tran in_idle avg v(in) from=100n to=150n
meas tran in_low min v(in) from=150n to=170n
meas tran supply_v avg v(vdd) from=100n to=150n
let half = supply_v / 2
meas tran t_in when v(in)='(in_idle+in_low)/2' fall=1 from=150n
meas tran t_out when v(out)='half' rise=1 from=150n
let core_delay_ns = (t_out - t_in) * 1e9

* output pulses from 50 ns on
let high = v(out) gt half
let last = length(high) - 1
let rises = (high[1,last] gt high[0,last-1]) * (time[1,last] gt 50n)
let core_pulses = mean(rises) * length(rises)
echo "core_delay_ns = $&core_delay_ns"
echo "core_pulses = $&core_pulses"
.endc
.end
