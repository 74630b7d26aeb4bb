SOPLAR delay from the pulse's 50% crossing at the near pin to the Schmitt trigger output
.include cells/soplar_rx.spice
.include cells/soplar.spice
.include benches/ladder.spice
.include benches/channel.spice
.include build/stim/delay_tx.spice
.include benches/tails.spice

vsup src_set 0 dc {vdd}
* one tail unit of each tail, copied at the tails' own voltages
xcpx xnear.xrx.xcore.xext_tail xnear.xrx.nb_ext soplar_tail_copy
xcps xnear.xrx.xcore.xst_tail xnear.xrx.nb_st soplar_tail_copy

.control
* extraction renames the drawn cells' devices, so the tails' saturation voltages are read from
* their copies (benches/tails.spice)
save v(pin) v(rx_near) v(xnear.xrx.xcore.outp) v(xnear.xrx.xcore.outn) v(xnear.xrx.xcore.xext_tail) v(xnear.xrx.xcore.xst_tail) @n.xcpx.xm.nsg13_lv_nmos[vdss] @n.xcps.xm.nsg13_lv_nmos[vdss]
tran 20p 700n 0 100p
meas tran pin_idle_v avg v(pin) from=200n to=290n
let ext_margin = v(xnear.xrx.xcore.xext_tail) - @n.xcpx.xm.nsg13_lv_nmos[vdss]
let st_margin = v(xnear.xrx.xcore.xst_tail) - @n.xcps.xm.nsg13_lv_nmos[vdss]
meas tran ext_tail_margin_v min ext_margin from=290n to=650n
meas tran st_tail_margin_v min st_margin from=290n to=650n
set wr_singlescale
set wr_vecnames
let pin = v(pin)
let rx_out = v(rx_near)
let diff = v(xnear.xrx.xcore.outp) - v(xnear.xrx.xcore.outn)
wrdata delay.dat pin diff rx_out
.endc
.end
