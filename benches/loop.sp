SOPLAR stability of the self-biased inverter amplifier: closed-loop response of the drawn core, and loop gain of the schematic
.include cells/soplar_rx.spice
.include cells/soplar_ls.spice
.include cells/soplar_ext.spice

* closed loop: the receiver with its extracted core, ac at the pin through the pin's source impedance
vsrc src 0 dc {vdd} ac {vclosed}
rsrc src pin 7.1
ibn pin ib dc 10u
rbn pin ib 20meg
xrx ib rx_out pin 0 soplar_rx
xbuf rx_buf rx_out pin 0 sg13g2_buf_1

* loop gain, by voltage and current injection between the schematic amplifier's output and its feedback
vsup vdd 0 dc {vdd}
xls ls vdd 0 soplar_ls
xamp ls gate out vdd 0 soplar_ext_amp
vinj fb out dc 0 ac {vac}
iinj 0 out dc 0 ac {iac}
xfb fb gate 0 soplar_ext_fb
* the pair transistor that loads the output in the extractor, its tail held at the idle level
xload vdd out tail 0 sg13_lv_nmos w=16u l=0.5u ng=2 as=2.72p ad=1.6p ps=18.72u pd=9.6u
vtail tail 0 dc 0.25
cw out 0 5f
.param vclosed=1 vac=0 iac=0

.control
* closed loop: a second-order band-pass from the pin to main has Q = f0 / (its -3 dB bandwidth),
* and damping 1 / (2 Q) gives the phase margin of the loop that shapes it. Two equal real poles
* give Q of 0.5 and read 76 deg; further apart they read more, and complex poles less.
ac dec 40 100k 20g
let closed = mag(v(xrx.xcore.xext_main) - v(xrx.xcore.xext_ref)) / mag(v(pin))
meas ac closed_peak max closed
meas ac closed_peak_hz max_at closed
let edge = closed_peak / sqrt(2)
meas ac closed_low_hz when closed=edge rise=1
meas ac closed_high_hz when closed=edge fall=last
let closed_q = closed_peak_hz / (closed_high_hz - closed_low_hz)
let damping = 1 / (2 * closed_q)
let phase_margin_deg = atan(2 * damping / sqrt(sqrt(1 + 4 * damping^4) - 2 * damping^2)) * 180 / pi
print closed_peak closed_peak_hz closed_q phase_margin_deg

alterparam vclosed=0
alterparam vac=1
reset
ac dec 40 100k 20g
let tv = -v(out)/v(fb)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 100k 20g
let ti = -(1 + i(vinj)) / i(vinj)
let tv = ac2.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac crossover_hz when loop_mag=1 fall=last
meas ac phase_at find loop_phase at=crossover_hz
meas ac dc_loop_gain find loop_mag at=100k
let schematic_margin_deg = 180 + phase_at
print schematic_margin_deg dc_loop_gain
.endc
.end
