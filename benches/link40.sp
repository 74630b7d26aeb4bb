SOPLAR link: far-end node to near-end node, preamble and 32 PRBS7 bits at 40 Mb/s
.include build/stim/link40.spice
.model dec d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/soplar_dec40.vvp"] delay=1e-12
xdec rx_buf data valid locked miss frame_done frame_good soplar_bench_dec

* one tail unit of each tail, copied at the tails' own voltages
xcpx xnear.xrx.xcore.xext_tail xnear.xrx.nb_ext soplar_tail_copy
xcps xnear.xrx.xcore.xst_tail xnear.xrx.nb_st soplar_tail_copy

.control
set rxpin = pin
set rxout = rx_near
set ext_tail = xnear.xrx.xcore.xext_tail
set st_tail = xnear.xrx.xcore.xst_tail
set ext_vdss = @n.xcpx.xm.nsg13_lv_nmos[vdss]
set st_vdss = @n.xcps.xm.nsg13_lv_nmos[vdss]
set stop = 1500n
set frame_end = 1300n
set waveform = link40.dat
.endc
.include benches/link.spice
.end
