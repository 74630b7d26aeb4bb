soplar_dec smoke test through d_cosim and icarus

* levels and timing, transmitter 0.4% fast
.param tclk=6.25n
.param tb={50n/1.004}
.param t0=103.7n
.param twidth=3n
.param tedge=0.2n

* one 3 ns marker pulse, stacked in series with the others
.subckt marker top bottom at=0
vpulse top bottom pulse(0 {vdd} {at} {tedge} {tedge} {twidth-tedge} 1 1)
.ends

* bench sources
vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n {tclk/2-0.1n} {tclk})
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})

* vmid gives the mid-bit pulses of preamble 10101011 and payload 0xD1E5B853,
* and a boundary pulse is stacked before every bit that repeats the one before
vmid pulse b07 pulse(0 {vdd} {t0} {tedge} {tedge} {twidth-tedge} {tb} 40)
xb07 b07 b08 marker at={t0+6.5*tb}
xb08 b08 b09 marker at={t0+7.5*tb}
xb09 b09 b13 marker at={t0+8.5*tb}
xb13 b13 b14 marker at={t0+12.5*tb}
xb14 b14 b16 marker at={t0+13.5*tb}
xb16 b16 b17 marker at={t0+15.5*tb}
xb17 b17 b18 marker at={t0+16.5*tb}
xb18 b18 b20 marker at={t0+17.5*tb}
xb20 b20 b24 marker at={t0+19.5*tb}
xb24 b24 b27 marker at={t0+23.5*tb}
xb27 b27 b28 marker at={t0+26.5*tb}
xb28 b28 b30 marker at={t0+27.5*tb}
xb30 b30 b31 marker at={t0+29.5*tb}
xb31 b31 b32 marker at={t0+30.5*tb}
xb32 b32 b37 marker at={t0+31.5*tb}
xb37 b37 b39 marker at={t0+36.5*tb}
xb39 b39 idle marker at={t0+38.5*tb}
xidle idle r01 marker at={t0+39.5*tb}

* reflections 11 to 18.5 ns behind real pulses, in the preamble and the payload
xr01 r01 r04 marker at={t0+1*tb+12n}
xr04 r04 r07 marker at={t0+4*tb+15n}
xr07 r07 r10 marker at={t0+6.5*tb+18.5n}
xr10 r10 r14 marker at={t0+10*tb+12n}
xr14 r14 r18 marker at={t0+13.5*tb+12n}
xr18 r18 r22 marker at={t0+17.5*tb+15n}
xr22 r22 r27 marker at={t0+22*tb+11n}
xr27 r27 r30 marker at={t0+27*tb+18.5n}
xr30 r30 r33 marker at={t0+30*tb+15n}
xr33 r33 0 marker at={t0+33*tb+18.5n}

* decoder
abits [clk rst_n pulse] [clk_d rst_d pulse_d] tobit
.model tobit adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

adec [clk_d rst_d pulse_d] [data_d valid_d locked_d miss_d done_d good_d] dec
.model dec d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/soplar_dec.vvp"] delay=1e-12

alevels [data_d valid_d locked_d miss_d done_d good_d] [data valid locked miss frame_done frame_good] tolevel
.model tolevel dac_bridge out_low=0 out_high=1.2 t_rise=10p t_fall=10p

.control
tran 50p 2300n
wrdata blk_dec.txt v(clk) v(pulse) v(data) v(valid) v(locked) v(miss)

compose expected values 1 1 0 1 0 0 0 1 1 1 1 0 0 1 0 1 1 0 1 1 1 0 0 0 0 1 0 1 0 0 1 1
let frame_bits = length(expected)

* a failed meas keeps its previous value, so an edge counts only if its time moves on
let decoded_bits = 0
let bit_errors = 0
let edge = 0
let previous = 0
let index = 1
while index <= frame_bits + 8
  meas tran edge when v(valid)=0.6 fall=$&index
  if edge > previous
    meas tran level find v(data) at=$&edge
    if decoded_bits < frame_bits
      if (level gt 0.6) ne expected[decoded_bits]
        let bit_errors = bit_errors + 1
      end
    end
    let decoded_bits = decoded_bits + 1
    let previous = edge
  else
    break
  end
  let index = index + 1
end
let bit_errors = bit_errors + abs(decoded_bits - frame_bits)

let miss_count = 0
let edge = 0
let previous = 0
let index = 1
while index <= 8
  meas tran edge when v(miss)=0.6 rise=$&index
  if edge > previous
    let miss_count = miss_count + 1
    let previous = edge
  else
    break
  end
  let index = index + 1
end

echo "decoded_bits = $&decoded_bits"
echo "bit_errors = $&bit_errors"
echo "miss_count = $&miss_count"
.endc

.end
