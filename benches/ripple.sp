SOPLAR ripple: 5 mV of 50 MHz ripple at the near pin for 2 us, two marker pulses at its end
.include cells/soplar_rx.spice
.include cells/soplar.spice
.include benches/ladder.spice
.include benches/channel.spice
.include build/stim/ripple_tx.spice

* source amplitude set from an ac run so that the pin sees 5 mV
.param amp=7m
vsup src_set 0 dc {vdd} ac 1 sin({vdd} {amp} 50meg 200n 0)

.control
save v(pin) v(rx_near) v(xnear.xrx.xcore.xext_main) v(xnear.xrx.xcore.xext_ref)
ac lin 1 50meg 50meg
let source_amp = 0.005 / mag(v(pin))
alterparam amp = $&source_amp
reset
tran 50p 2200n 0 200p
meas tran pin_pp pp v(pin) from=400n to=1900n
let ripple_pin_mv = pin_pp * 500
meas tran pin_idle_v avg v(pin) from=150n to=195n
let fe = v(xnear.xrx.xcore.xext_main) - v(xnear.xrx.xcore.xext_ref)
meas tran fe_idle avg fe from=150n to=195n
let offset_mv = fe_idle * 1000
print ripple_pin_mv offset_mv
set wr_singlescale
set wr_vecnames
let rx_out = v(rx_near)
wrdata ripple.dat rx_out
.endc
.end
