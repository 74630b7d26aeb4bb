SOPLAR reflection: a node beside the far-end transmitter hears half-bit and bit spaced pulses
.include cells/soplar_rx.spice
.include cells/soplar.spice
.include benches/ladder.spice
.include benches/channel.spice
.include build/stim/reflection_tx.spice

vsup src_set 0 dc {vdd}

* a third node at the far end, beside the transmitter
xmid tx_mid far rx_mid ib_mid far 0 soplar
rtxmid tx_mid 0 50
ibm far ib_mid dc 10u
rbm far ib_mid 20meg
xbufm rx_buf_mid rx_mid far 0 sg13g2_buf_1
cbufm rx_buf_mid 0 5f

.control
save v(far) v(rx_mid)
tran 50p 560n 0 200p
meas tran far_idle_v avg v(far) from=200n to=290n
meas tran far_low_v min v(far) from=290n to=520n
let far_dip_mv = (far_idle_v - far_low_v) * 1000
print far_dip_mv
set wr_singlescale
set wr_vecnames
let rx_out = v(rx_mid)
wrdata reflection.dat rx_out
.endc
.end
