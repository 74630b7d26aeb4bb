SOPLAR start-up: supply ramp from 0 at the source, then a marker pulse from the far end
.include cells/soplar_rx.spice
.include cells/soplar.spice
.include benches/ladder.spice
.include benches/channel.spice
.include build/stim/startup_tx.spice

* the operating point at full supply gives the idle drop that the remote sense holds; the ramp
* then starts from 0, where the sense holds nothing, and ends lifted by that drop
.param vadj=0 vstart={vdd}
vsup src_set 0 pwl(0 {vstart} 10n {vstart} 210n {vdd+vadj})

.control
save v(hold) v(pin) v(rx_near) v(xnear.xrx.xcore.xext_main) v(xnear.xrx.xcore.xext_ref)
op
let adj = v(hold)
alterparam vadj = $&adj
alterparam vstart = 0
reset
tran 50p 1470n 0 200p
meas tran pin_idle_v avg v(pin) from=1200n to=1300n
set wr_singlescale
set wr_vecnames
let fe = v(xnear.xrx.xcore.xext_main) - v(xnear.xrx.xcore.xext_ref)
let rx_out = v(rx_near)
wrdata startup.dat fe rx_out
.endc
.end
