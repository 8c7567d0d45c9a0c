* offset: heida_cmp threshold by bisection after each previous decision
* ----------------------------------------------------------------------
* offset.sp  offset, hysteresis, delay and kickback of heida_cmp
* ----------------------------------------------------------------------

.option num_threads=1
.param vin=0 vcm={vdd/2} step=0 rs=1 prev=50m high=4.5n

* ------------------------------------------------------------ device
* Each run of the search holds four decisions: a large positive input,
* the probe after it, a large negative input, and the probe after that.
* The two probes bisect separate windows, so the threshold is found
* after either previous decision.
Xdut vdd 0 inp inn clk outp outn valid heida_cmp
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p {high} 8n)
Rp   inp src_p {rs}
Rn   inn src_n {rs}
Cp   inp 0 200f
Cn   inn 0 200f
Vp   src_p cm pwl(0 {prev} 6.8n {prev} 7.3n {vin/2} 14.8n {vin/2} 15.3n {-prev} 22.8n {-prev} 23.3n {vin/2+step/2})
Vn   src_n cm pwl(0 {-prev} 6.8n {-prev} 7.3n {-vin/2} 14.8n {-vin/2} 15.3n {prev} 22.8n {prev} 23.3n {-vin/2-step/2})
Vcm  cm 0 {vcm}
Cop  outp 0 5f
Con  outn 0 5f
Cva  valid 0 5f

* ------------------------------------------------------------ figures
.control
let half = 0.15
let low_a = -half
let high_a = half
let low_b = -half
let high_b = half
let probe = 0
while probe < 11
  let mid_a = (low_a + high_a) / 2
  let mid_b = (low_b + high_b) / 2
  let step = mid_b - mid_a
  alterparam vin = $&mid_a
  alterparam step = $&step
  reset
  tran 100p 33n 0 100p
  meas tran after_high find v(outp) at=17.9n
  meas tran after_low find v(outp) at=33n
    if after_high > v(cm)[0]
    let high_a = mid_a
  else
    let low_a = mid_a
  end
  if after_low > v(cm)[0]
    let high_b = mid_b
  else
    let low_b = mid_b
  end
  let probe = probe + 1
end
let offset_a = (low_a + high_a) / 2
let offset_b = (low_b + high_b) / 2
let offset_mv = 500 * (offset_a + offset_b)
let hysteresis_mv = 500 * (offset_b - offset_a)
print offset_mv hysteresis_mv

* ------------------------------------------------ delay at 1 mV
* The probe sits 1 mV past the threshold on the side it reached after
* the large negative input, so the latch must leave its held state.
let over = offset_b + 1m
let held = over / 2
set over = $&over
set held = $&held
alterparam vin = $over
alterparam step = 0
reset
tran 20p 17n 0 50p
meas tran clock_edge when v(clk)=v(cm) rise=2
meas tran valid_edge when v(valid)=v(cm) rise=2
let delay_ns = 1e9 * (valid_edge - clock_edge)
print delay_ns

* ------------------------------------------------ kickback
* The inputs float on 200 fF behind 1 Mohm, as node A does on Cser,
* and hold the 1 mV probe from the start.
alterparam rs = 1e6
alterparam prev = $held
reset
tran 20p 17n 0 50p
let kick = v(inp) - v(inn)
meas tran rest find kick at=9.9n
meas tran kick_high max kick from=9.9n to=16.9n
meas tran kick_low min kick from=9.9n to=16.9n
meas tran common_high max v(inp) from=9.9n to=16.9n
meas tran common_low min v(inp) from=9.9n to=16.9n
let kick_mv = 1000 * max(abs(kick_high - rest), abs(kick_low - rest))
let kick_common_mv = 1000 * (common_high - common_low)
print kick_mv kick_common_mv
.endc

.end
