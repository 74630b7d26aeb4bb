SOPLAR front-end pulse gains for a 40 mV, 3 ns dip at the receiver pin
.include cells/soplar_rx.spice

* the pin's source impedance at pulse frequencies: 10 ohm source beside two 50 ohm lines
.param dip=0.04
vsrc src 0 pwl(0 {vdd} 100n {vdd} 101n {vdd-dip} 103n {vdd-dip} 104n {vdd})
rsrc src pin 7.1
ibn pin ib dc 10u
rbn pin ib 20meg
xrx ib rx_out pin 0 soplar_rx
xbuf rx_buf rx_out pin 0 sg13g2_buf_1

.control
save v(pin) v(xrx.ls) v(xrx.xcore.xext_gate) v(xrx.xcore.xext_main) v(xrx.xcore.xext_ref) v(xrx.xcore.outp) v(xrx.xcore.outn)
tran 20p 160n 0 20p
let fe = v(xrx.xcore.xext_main) - v(xrx.xcore.xext_ref)
let gin = v(xrx.xcore.xext_gate) - v(xrx.xcore.xext_ref)
let pair = v(xrx.xcore.outp) - v(xrx.xcore.outn)
meas tran pin_idle avg v(pin) from=80n to=99n
meas tran pin_low min v(pin) from=99n to=110n
meas tran fe_idle avg fe from=80n to=99n
meas tran fe_peak max fe from=99n to=115n
meas tran gin_idle avg gin from=80n to=99n
meas tran gin_peak min gin from=99n to=115n
meas tran pair_idle avg pair from=80n to=99n
meas tran pair_peak max pair from=99n to=115n
meas tran ls_idle avg v(xrx.ls) from=80n to=99n
meas tran ls_low min v(xrx.ls) from=99n to=115n
let depth = pin_idle - pin_low
let fe_gain = (fe_peak - fe_idle) / depth
let g_in = (gin_idle - gin_peak) / depth
let chain_gain = (pair_peak - pair_idle) / depth
let pair_gain = chain_gain / fe_gain
let k_ls = (ls_idle - ls_low) / depth
print fe_gain g_in pair_gain chain_gain k_ls
.endc
.end
