* decoder with its 160 MHz clock and reset, fed from a receiver's output buffer;
* each deck gives the d_cosim model dec for its rate
.subckt soplar_bench_dec rx data valid locked miss frame_done frame_good
vclk clk_src 0 pulse(0 {vdd} 3.1n 1n 1n 2.125n 6.25n)
rclk clk_src clk 50
cclk clk 0 5f
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 5f
aadc [clk rst_n rx] [dclk drst dpulse] adc
adec [dclk drst dpulse] [ddata dvalid dlocked dmiss ddone dgood] dec
adac [ddata dvalid dlocked dmiss ddone dgood] [data valid locked miss frame_done frame_good] dac
.ends

.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
