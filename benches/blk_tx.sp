soplar_tx block testbench
.include benches/ladder.spice
.include cells/soplar_tx.spice
.option method=gear reltol=1e-4

* supply pair
vsupply supply 0 {vdd}
rsupply supply s0 10
xline s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 soplar_ladder
xterm_near s0 soplar_term
xterm_far s10 soplar_term

* transmitter at the far end
vprobe_vdd s10 tx_vdd 0
vprobe_sink s10 tx_sink 0
xtx tx_in tx_sink tx_vdd 0 soplar_tx

* manchester edges 25 ns and 50 ns apart, 1 ns ramps, through 50 ohm
vpattern pattern 0 pwl(0 0 30n 0 31n {vdd} 55n {vdd} 56n 0 80n 0 81n {vdd} 130n {vdd} 131n 0
+ 155n 0 156n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0 305n 0 306n {vdd}
+ 330n {vdd} 331n 0 355n 0 356n {vdd} 405n {vdd} 406n 0 430n 0 431n {vdd})
rsource pattern tx_in 50

.control
tran 10p 500n 0 20p
let itx = i(vprobe_vdd) + i(vprobe_sink)
let isink = i(vprobe_sink)
compose edges values 30e-9 55e-9 80e-9 130e-9 155e-9 180e-9 230e-9 280e-9 305e-9 330e-9 355e-9 405e-9 430e-9
let count = length(edges)

* per-edge pulse figures
* Every meas result is preset to a sentinel because a failed meas keeps the
* value of the previous edge.
let width_short = 1
let width_long = 0
let width_rise = 0
let width_fall = 0
let peak_low = 1
let far_low = 1
let near_low = 1
let bad = 0
let k = 0
while k < count
  let t0 = edges[k]
  let t1 = t0 + 10n
  let t2 = t0 + 15n
  let peak = -1
  let on = -1
  let off = -1
  let far_base = -1
  let far_min = 9
  let near_base = -1
  let near_min = 9
  meas tran peak max isink from=$&t0 to=$&t1
  let half = peak / 2
  meas tran on when isink=$&half rise=1 from=$&t0 to=$&t1
  meas tran off when isink=$&half fall=1 from=$&t0 to=$&t1
  meas tran far_base find v(s10) at=$&t0
  meas tran far_min min v(s10) from=$&t0 to=$&t1
  meas tran near_base find v(s0) at=$&t0
  meas tran near_min min v(s0) from=$&t0 to=$&t2
  if on < 0 or off < on
    let bad = bad + 1
  end
  let width = off - on
  if width < width_short
    let width_short = width
  end
  if width > width_long
    let width_long = width
  end
  if k % 2 = 0
    let width_rise = width_rise + width
  else
    let width_fall = width_fall + width
  end
  if peak < peak_low
    let peak_low = peak
  end
  if far_base - far_min < far_low
    let far_low = far_base - far_min
  end
  if near_base - near_min < near_low
    let near_low = near_base - near_min
  end
  let k = k + 1
end

* pulse count, one per edge
let above = isink gt 2m
let points = length(above)
let steps = above[1,points-1] - above[0,points-2]
let starts = steps gt 0.5
let pulses = mean(starts) * length(starts)

let rises = floor((count + 1) / 2)
let width_rise = width_rise / rises
let width_fall = width_fall / (count - rises)

* average current
* Charge per edge times 30 M edges/s, the mean edge rate of 20 Mb/s Manchester
* on random data (1.5 edges per bit).
let q_from = edges[0] - 2n
let q_to = edges[count - 1] + 20n
meas tran charge integ itx from=$&q_from to=$&q_to
let charge_edge = charge / count
let average = charge_edge * 30e6

* idle current, tx_in low before the first edge and high after the last
meas tran idle_low avg itx from=10n to=28n
meas tran idle_high avg itx from=470n to=500n
let idle = idle_low
if idle_high > idle
  let idle = idle_high
end

let out_width_short = width_short * 1e9
let out_width_long = width_long * 1e9
let out_width_rise = width_rise * 1e9
let out_width_fall = width_fall * 1e9
let out_peak = peak_low * 1e3
let out_far = far_low * 1e3
let out_near = near_low * 1e3
let out_charge = charge_edge * 1e12
let out_average = average * 1e3
let out_idle = idle * 1e6
echo
echo "tx_width_ns = $&out_width_short"
echo "tx_width_long_ns = $&out_width_long"
echo "tx_width_rise_ns = $&out_width_rise"
echo "tx_width_fall_ns = $&out_width_fall"
echo "tx_peak_ma = $&out_peak"
echo "far_dip_mv = $&out_far"
echo "near_dip_mv = $&out_near"
echo "tx_charge_pc = $&out_charge"
echo "tx_avg_ma = $&out_average"
echo "tx_idle_ua = $&out_idle"
echo "tx_bad_pulses = $&bad"
echo "tx_pulses = $&pulses"
echo "tx_edges = $&count"
.endc
.end
