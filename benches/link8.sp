SOPLAR link: far-end node to a node at ladder section 8 from the source, preamble and 32 PRBS7 bits at 20 Mb/s
.include build/stim/link20.spice
.model dec d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/soplar_dec.vvp"] delay=1e-12

* a third node receives and decodes
xmid tx_mid sec8 rx_mid ib_mid sec8 0 soplar
rtxmid tx_mid 0 50
ibm sec8 ib_mid dc 10u
rbm sec8 ib_mid 20meg
xbufm rx_buf_mid rx_mid sec8 0 sg13g2_buf_1
cbufm rx_buf_mid 0 5f
xdec rx_buf_mid data valid locked miss frame_done frame_good soplar_bench_dec

* one tail unit of each tail, copied at the tails' own voltages
xcpx xmid.xrx.xcore.xext_tail xmid.xrx.nb_ext soplar_tail_copy
xcps xmid.xrx.xcore.xst_tail xmid.xrx.nb_st soplar_tail_copy

.control
set rxpin = sec8
set rxout = rx_mid
set ext_tail = xmid.xrx.xcore.xext_tail
set st_tail = xmid.xrx.xcore.xst_tail
set ext_vdss = @n.xcpx.xm.nsg13_lv_nmos[vdss]
set st_vdss = @n.xcps.xm.nsg13_lv_nmos[vdss]
set stop = 2400n
set frame_end = 2200n
set waveform = link20.dat
.endc
.include benches/link.spice
.end
