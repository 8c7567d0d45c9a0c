* settle: heida_cdac differential settling after either MSB half moves
* ----------------------------------------------------------------------
* settle.sp  settling of heida_cdac's largest group to 0.1 LSB
* ----------------------------------------------------------------------

.option num_threads=1
.param vcm={vdd/2} start=1n edge=50p

* ------------------------------------------------------------ device
* Two copies of the cell start in the sampling state. In Xfall D[17]
* rises, so P64A falls, N64B rises and TOPP - TOPN falls by 64 LSB. In
* Xrise D[16] falls, so P64B rises, N64A falls and TOPP - TOPN rises.
Xfall topp_fall topn_fall
+ d17 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 0 0 0 0 0
+ vdd 0 heida_cdac
Xrise topp_rise topn_rise
+ 0 d16 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 0 0 0 0 0
+ vdd 0 heida_cdac

Vdd  vdd 0 {vdd}
Vcm  cm  0 {vcm}
Vd17 d17 0 pwl(0 0      {start} 0      {start+edge} {vdd})
Vd16 d16 0 pwl(0 {vdd}  {start} {vdd}  {start+edge} 0)

* The top plates float. Each resistor only sets its plate's DC level at
* VDD/2, and with 2.5 pF its time constant of 2.5 s moves nothing in
* the 40 ns.
Rtpf topp_fall cm 1e12
Rtnf topn_fall cm 1e12
Rtpr topp_rise cm 1e12
Rtnr topn_rise cm 1e12

* ------------------------------------------------------------ figures
* The final value is taken at 40 ns, and the settling time runs from the
* control's mid-point to the last time the differential leaves 0.1 LSB
* of it.
.control
tran 0.5n 40n 0 50p

* ------------------------------------------------ differential in LSB
let lsb = v(vdd)[0] / 128
let diff_fall = (v(topp_fall) - v(topn_fall)) / lsb
let diff_rise = (v(topp_rise) - v(topn_rise)) / lsb

meas tran before_fall find diff_fall at=0.9n
meas tran before_rise find diff_rise at=0.9n
meas tran late_fall   find diff_fall at=30n
meas tran late_rise   find diff_rise at=30n
meas tran final_fall  find diff_fall at=40n
meas tran final_rise  find diff_rise at=40n

* ------------------------------------------------ settling
let error_fall = abs(diff_fall - final_fall)
let error_rise = abs(diff_rise - final_rise)
meas tran edge_fall    when v(d17)=v(cm) rise=1
meas tran edge_rise    when v(d16)=v(cm) fall=1
meas tran settled_fall when error_fall=0.1 cross=last
meas tran settled_rise when error_rise=0.1 cross=last

* A differential that still moves by more than 0.01 LSB over the last
* 10 ns has no final value yet. A measure that cannot succeed then voids
* the run.
let drift_lsb = abs(final_fall - late_fall)
if abs(final_rise - late_rise) > drift_lsb
  let drift_lsb = abs(final_rise - late_rise)
end
if drift_lsb > 0.01
  meas tran settled_fall when error_fall=-1
end

let settle_fall_ns = 1e9 * (settled_fall - edge_fall)
let settle_rise_ns = 1e9 * (settled_rise - edge_rise)
let settle_ns = settle_fall_ns
if settle_rise_ns > settle_ns
  let settle_ns = settle_rise_ns
end
let step_fall_lsb = before_fall - final_fall
let step_rise_lsb = final_rise - before_rise
print settle_ns settle_fall_ns settle_rise_ns step_fall_lsb step_rise_lsb drift_lsb
.endc

.end
