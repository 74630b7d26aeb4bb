SOPLAR link: far-end node to a node at the eighth section from the source, preamble and 32 PRBS7 bits at 20 Mb/s
.include cells/soplar_core.spice
.include cells/soplar_rx.spice
.include cells/soplar.spice
.include benches/ladder.spice
.include benches/channel.spice
.include benches/decoder.spice
.include build/stim/link20.spice
.model dec d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/soplar_dec.vvp"] delay=1e-12

vsup src_set 0 dc {vdd}
* a third node, at the eighth section, receives and decodes
xmid tx_mid sec8 rx_mid ib_mid sec8 0 soplar
rtxmid tx_mid 0 50
ibm sec8 ib_mid dc 10u
rbm sec8 ib_mid 20meg
xbufm rx_buf_mid rx_mid sec8 0 sg13g2_buf_1
cbufm rx_buf_mid 0 5f
xdec rx_buf_mid data valid locked miss soplar_bench_dec

.control
save v(src) v(pin) v(rx_mid) v(data) v(valid) v(miss) v(locked) v(sec8) v(xmid.xrx.xcore.xext.tail) @n.xmid.xrx.xcore.xext.xmt1.nsg13_lv_nmos[vdss] v(xmid.xrx.xcore.xst.tail) @n.xmid.xrx.xcore.xst.xt1.nsg13_lv_nmos[vdss]
tran 50p 2400n 0 50p
meas tran pin_idle_v avg v(sec8) from=150n to=200n
meas tran pin_dip_v min v(sec8) from=200n to=2200n
let pulse_mv = (pin_idle_v - pin_dip_v) * 1000
let ext_margin = v(xmid.xrx.xcore.xext.tail) - @n.xmid.xrx.xcore.xext.xmt1.nsg13_lv_nmos[vdss]
let st_margin = v(xmid.xrx.xcore.xst.tail) - @n.xmid.xrx.xcore.xst.xt1.nsg13_lv_nmos[vdss]
meas tran ext_tail_margin_v min ext_margin from=200n to=2200n
meas tran st_tail_margin_v min st_margin from=200n to=2200n
print pulse_mv
set wr_singlescale
set wr_vecnames
let data = v(data)
let valid = v(valid)
let miss = v(miss)
let locked = v(locked)
wrdata link20.dat data valid miss locked
let rx_out = v(rx_mid)
let node = v(sec8)
wrdata receiver.dat rx_out node
.endc
.end
