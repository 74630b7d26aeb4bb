SOPLAR receiver current at idle, bias reference included, transmitter excluded
.include cells/soplar_rx.spice
.include benches/ladder.spice

vsup src 0 dc {vdd}
rsup src pin 10
xtermn pin soplar_term
* ammeter between the pin and the receiver's supply
vam pin rxv 0
xrx ib rx_out rxv 0 soplar_rx
ibn rxv ib dc 10u
rbn rxv ib 20meg
xbuf rx_buf rx_out pin 0 sg13g2_buf_1

.control
save i(vam) v(rx_out)
tran 50p 600n 0 50p
meas tran i_avg avg i(vam) from=300n to=600n
let rx_ua = i_avg * 1e6
meas tran rx_out_v max v(rx_out) from=300n to=600n
print rx_ua rx_out_v
.endc
.end
