SOPLAR loop gain of the self-biased inverter amplifier, by voltage and current injection
.include cells/soplar_ls.spice
.include cells/soplar_ext.spice

vsup vdd 0 dc {vdd}
xls ls vdd 0 soplar_ls
xamp ls gate out vdd 0 soplar_ext_amp
* injection between the amplifier output and its feedback network
vinj fb out dc 0 ac {vac}
iinj 0 out dc 0 ac {iac}
xfb fb gate 0 soplar_ext_fb
* the pair transistor that loads the output in the extractor, its tail held at the idle level
xload vdd out tail 0 sg13_lv_nmos w=16u l=0.5u ng=2 as=2.72p ad=1.6p ps=18.72u pd=9.6u
vtail tail 0 dc 0.25
cw out 0 5f
.param vac=1 iac=0

.control
ac dec 40 100k 20g
let tv = -v(out)/v(fb)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 100k 20g
let ti = -(1 + i(vinj)) / i(vinj)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac crossover_hz when loop_mag=1 fall=last
meas ac phase_at find loop_phase at=crossover_hz
meas ac dc_loop_gain find loop_mag at=100k
let phase_margin_deg = 180 + phase_at
print phase_margin_deg dc_loop_gain
.endc
.end
