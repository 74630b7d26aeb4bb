SOPLAR receiver current at idle by block, bias reference included
.include benches/ladder.spice
* the blocks of the drawn core, as schematics, each on its own ammeter
.include cells/soplar_ext.spice
.include cells/soplar_st.spice

vsup src 0 dc {vdd}
rsup src pin 10
xtermn pin soplar_term

* one ammeter for each block of soplar_rx
vam_ls pin v_ls 0
vam_bias pin v_bias 0
vam_ext pin v_ext 0
vam_st pin v_st 0
xls ls v_ls 0 soplar_ls
xbias ib nb_ext nb_st pb_ext v_bias 0 soplar_bias
xext ls nb_ext pb_ext outp outn v_ext 0 soplar_ext
xst outp outn nb_st rx_out v_st 0 soplar_st
ibn v_bias ib dc 10u
rbn v_bias ib 20meg
xbuf rx_buf rx_out pin 0 sg13g2_buf_1

.control
save i(vam_ls) i(vam_bias) i(vam_ext) i(vam_st) v(rx_out)
tran 50p 600n 0 50p
meas tran ls_a avg i(vam_ls) from=300n to=600n
meas tran bias_a avg i(vam_bias) from=300n to=600n
meas tran ext_a avg i(vam_ext) from=300n to=600n
meas tran st_a avg i(vam_st) from=300n to=600n
let ls_ua = ls_a * 1e6
let bias_ua = bias_a * 1e6
let ext_ua = ext_a * 1e6
let st_ua = st_a * 1e6
meas tran rx_out_v max v(rx_out) from=300n to=600n
print ls_ua bias_ua ext_ua st_ua rx_out_v
.endc
.end
