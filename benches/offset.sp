* offset: heida_cmp threshold by bisection after each previous decision
* ----------------------------------------------------------------------
* offset.sp  offset, hysteresis, delay and kickback of heida_cmp
* ----------------------------------------------------------------------

.option num_threads=1
.param vcm={vdd/2} held=0

* ------------------------------------------------------------ device
* Each run is one decision from the reset operating point, with the
* output latch set as the previous decision left it (held = 1 after a
* high decision). In the ADC the DAC settles for 8 ns in reset, so the
* latch nodes start fully reset, as they do here. CLK rises at 1 ns and
* the decision is read 8 ns later, because a probe near the threshold
* regenerates slowly.
Xdut vdd 0 inp inn clk outp outn valid heida_cmp
Vdd  vdd 0 {vdd}
Vclk clk 0 pwl(0 0 1n 0 1.1n {vdd})
Rp   inp src_p 1
Rn   inn src_n 1
Cp   inp 0 200f
Cn   inn 0 200f
Vp   src_p cm dc 0
Vn   src_n cm dc 0
Vcm  cm 0 {vcm}
Cop  outp 0 5f
Con  outn 0 5f
Cva  valid 0 5f
.ic v(outp)={held*vdd} v(outn)={(1-held)*vdd}

* ------------------------------------------------------------ figures
* The input is changed with alter, which keeps the parsed circuit. Each
* alterparam parses the model files again, which costs more than a
* decision.
.control
* Vectors made before the first analysis are seen from every plot.
let half = 0.15
let low = -half
let high = half
let middle = 0
let probe = 0
let side = 0
let after_low = 0
let after_high = 0
let over = 0

* ------------------------------------------------ threshold after a low decision
while probe < 11
  let middle = (low + high) / 2
  let side = middle / 2
  alter vp dc = $&side
  let side = -middle / 2
  alter vn dc = $&side
  tran 100p 9n
  meas tran decision find v(outp) at=9n
  if decision > v(cm)[0]
    let high = middle
  else
    let low = middle
  end
  let probe = probe + 1
end
let after_low = (low + high) / 2

* ------------------------------------------------ threshold after a high decision
* searched within 2 mV of the first, which the hysteresis never nears
let low = after_low - 2m
let high = after_low + 2m
alterparam held = 1
reset
let probe = 0
while probe < 6
  let middle = (low + high) / 2
  let side = middle / 2
  alter vp dc = $&side
  let side = -middle / 2
  alter vn dc = $&side
  tran 100p 9n
  meas tran decision find v(outp) at=9n
  if decision > v(cm)[0]
    let high = middle
  else
    let low = middle
  end
  let probe = probe + 1
end
let after_high = (low + high) / 2
let offset_mv = 500 * (after_low + after_high)
let hysteresis_mv = 500 * (after_low - after_high)
print offset_mv hysteresis_mv

* ------------------------------------------------ delay at 1 mV
* The latch holds a low decision and the input sits 1 mV above the
* threshold, so the latch must flip. The delay runs to VALID, and
* latch_ns to the flip of OUTP.
let over = after_low + 1m
alterparam held = 0
reset
let side = over / 2
alter vp dc = $&side
let side = -over / 2
alter vn dc = $&side
tran 100p 9n
meas tran clock_edge when v(clk)=v(cm) rise=1
meas tran valid_edge when v(valid)=v(cm) rise=1
meas tran latch_edge when v(outp)=v(cm) td=1n rise=1
let delay_ns = 1e9 * (valid_edge - clock_edge)
let latch_ns = 1e9 * (latch_edge - clock_edge)
print delay_ns latch_ns

* ------------------------------------------------ kickback
* The inputs float on 200 fF behind 1 Mohm, as node A does on Cser.
alter rp = 1e6
alter rn = 1e6
tran 50p 9n
let kick = v(inp) - v(inn)
meas tran rest find kick at=0.9n
meas tran kick_high max kick from=0.9n to=9n
meas tran kick_low min kick from=0.9n to=9n
meas tran common_high max v(inp) from=0.9n to=9n
meas tran common_low min v(inp) from=0.9n to=9n
let kick_mv = 1000 * max(abs(kick_high - rest), abs(kick_low - rest))
let kick_common_mv = 1000 * (common_high - common_low)
print kick_mv kick_common_mv
.endc

.end
