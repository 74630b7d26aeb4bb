* link run shared by the link decks: the far node transmits a frame and the node whose
* supply is $rxpin receives it; each deck feeds the decoder from that node and names its tails.
* The drawn cells' devices lose their names in extraction, so each deck places the tail copies
* of benches/tails.spice on its receiving node and reads their saturation voltages.
.include cells/soplar_rx.spice
.include cells/soplar.spice
.include benches/ladder.spice
.include benches/channel.spice
.include benches/decoder.spice
.include benches/tails.spice

vsup src_set 0 dc {vdd}

.control
save v(src) v($rxpin) v($rxout) v(data) v(valid) v(miss) v(locked) v(frame_done) v(frame_good) v($ext_tail) v($st_tail) $ext_vdss $st_vdss
tran 50p $stop 0 50p
meas tran pin_idle_v avg v($rxpin) from=150n to=200n
meas tran pin_dip_v min v($rxpin) from=200n to=$frame_end
let pulse_mv = (pin_idle_v - pin_dip_v) * 1000
let ext_margin = v($ext_tail) - $ext_vdss
let st_margin = v($st_tail) - $st_vdss
meas tran ext_tail_margin_v min ext_margin from=200n to=$frame_end
meas tran st_tail_margin_v min st_margin from=200n to=$frame_end
print pulse_mv
set wr_singlescale
set wr_vecnames
let data = v(data)
let valid = v(valid)
let miss = v(miss)
let locked = v(locked)
let rx_out = v($rxout)
let frame_done = v(frame_done)
let frame_good = v(frame_good)
wrdata $waveform data valid miss locked rx_out frame_done frame_good
.endc
