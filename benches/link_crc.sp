SOPLAR link with CRC framing: the encoder drives the far transmitter through a kit buffer, and the near node decodes a CRC frame
.model link d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/soplar_link_crc.vvp"] delay=1e-12

* encoder clock 0.4% fast against the decoder's, and one load once the gap after reset is over
vtclk tclk_src 0 pulse(0 {vdd} 1.7n 1n 1n 2.1125n 6.225n)
rtclk tclk_src tclk 50
ctclk tclk 0 5f
vload load_src 0 pwl(0 0 230n 0 231n {vdd} 240n {vdd} 241n 0)
rload load_src load 50
cload load 0 5f

* decoder clock as in benches/decoder.spice; both resets end at 100 ns
vclk clk_src 0 pulse(0 {vdd} 3.1n 1n 1n 2.125n 6.25n)
rclk clk_src clk 50
cclk clk 0 5f
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 5f

alinkin [tclk rst_n load clk rst_n rx_buf] [dtclk dtrst dload dclk drst dpulse] adc
alink [dtclk dtrst dload dclk drst dpulse] [dbusy dtx ddata dvalid dlocked dmiss ddone dgood] link
alinkout [dbusy dtx ddata dvalid dlocked dmiss ddone dgood] [busy tx_line data valid locked miss frame_done frame_good] dac

* the line level reaches the far transmitter through a kit buffer on the far node's supply
xtxbuf tx_src tx_line far 0 sg13g2_buf_1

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
set stop = 3300n
set frame_end = 3100n
set waveform = link_crc.dat
.endc
.include benches/link.spice
.end
