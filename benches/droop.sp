SOPLAR droop: 150 mV, 1 us droop with 200 ns edges at the near pin, then two marker pulses
.include cells/soplar_rx.spice
.include cells/soplar.spice
.include benches/ladder.spice
.include benches/channel.spice
.include build/stim/droop_tx.spice
.include build/stim/droop_source.spice

* the droop starts from 1.23 V or vdd, whichever is higher, so the pin stays within 1.08 to 1.32 V
.param vtop={max(vdd,1.23)}
.param dep=0.15

.control
save v(pin) v(rx_near)
tran 50p 1600n 0 200p
meas tran pin_idle_v avg v(pin) from=200n to=290n
meas tran pin_low_v avg v(pin) from=600n to=850n
let droop_mv = (pin_idle_v - pin_low_v) * 1000
meas tran t_high when v(pin)='pin_idle_v-0.015' fall=1
meas tran t_low when v(pin)='pin_idle_v-0.135' fall=1
let droop_slope_mv_per_ns = 120 / ((t_low - t_high) * 1e9)
print droop_mv droop_slope_mv_per_ns
set wr_singlescale
set wr_vecnames
let rx_out = v(rx_near)
wrdata droop.dat rx_out
.endc
.end
