* offset: heida_cmp threshold by bisection after each previous decision
* ----------------------------------------------------------------------
* offset.sp  offset, hysteresis, delay and kickback of heida_cmp
* ----------------------------------------------------------------------

.option num_threads=1
.param vin=0 vcm={vdd/2} step=0 rs=1 prev=100m

* ------------------------------------------------------------ device
* Each run of the search holds four decisions: a large positive input,
* the probe after it, a large negative input, and the probe after that.
* The two probes bisect separate windows, so the threshold is found
* after either previous decision. A probe near the threshold regenerates
* slowly, so the probes get 8 ns to decide and the large inputs 3 ns.
Xdut vdd 0 inp inn clk outp outn valid heida_cmp
Vdd  vdd 0 {vdd}
Vclk clk 0 pwl(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0 7n 0 7.1n {vdd} 15n {vdd} 15.1n 0
+              18n 0 18.1n {vdd} 21n {vdd} 21.1n 0 23.5n 0 23.6n {vdd} 31.5n {vdd} 31.6n 0)
Rp   inp src_p {rs}
Rn   inn src_n {rs}
Cp   inp 0 200f
Cn   inn 0 200f
Vp   src_p cm pwl(0 {prev/2} 4.7n {prev/2} 5.2n {vin/2} 15.2n {vin/2} 15.7n {-prev/2}
+                 21.2n {-prev/2} 21.7n {vin/2+step/2})
Vn   src_n cm pwl(0 {-prev/2} 4.7n {-prev/2} 5.2n {-vin/2} 15.2n {-vin/2} 15.7n {prev/2}
+                 21.2n {prev/2} 21.7n {-vin/2-step/2})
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
  tran 100p 31.5n
  meas tran after_high find v(outp) at=17.9n
  meas tran after_low find v(outp) at=31.5n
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
* The first decision takes the large negative input and the probe sits
* 1 mV above the threshold, so the latch must flip. The delay runs to
* VALID, and latch_ns to the flip of OUTP.
let over = offset_b + 1m
set over = $&over
alterparam vin = $over
alterparam step = 0
alterparam prev = -100m
reset
tran 100p 16n
meas tran clock_edge when v(clk)=v(cm) rise=2
meas tran valid_edge when v(valid)=v(cm) rise=2
meas tran latch_edge when v(outp)=v(cm) td=7n rise=1
let delay_ns = 1e9 * (valid_edge - clock_edge)
let latch_ns = 1e9 * (latch_edge - clock_edge)
print delay_ns latch_ns

* ------------------------------------------------ kickback
* The inputs float on 200 fF behind 1 Mohm, as node A does on Cser,
* and hold the 1 mV probe from the start.
alterparam rs = 1e6
alterparam prev = $over
reset
tran 50p 16n
let kick = v(inp) - v(inn)
meas tran rest find kick at=6.9n
meas tran kick_high max kick from=6.9n to=15n
meas tran kick_low min kick from=6.9n to=15n
meas tran common_high max v(inp) from=6.9n to=15n
meas tran common_low min v(inp) from=6.9n to=15n
let kick_mv = 1000 * max(abs(kick_high - rest), abs(kick_low - rest))
let kick_common_mv = 1000 * (common_high - common_low)
print kick_mv kick_common_mv
.endc

.end
