* weights: heida_cdac weight of every bottom-plate net from charge steps
* ----------------------------------------------------------------------
* weights.sp  each control stepped in turn with floating top plates
* ----------------------------------------------------------------------

.option num_threads=1 method=gear
.param vcm={vdd/2} period=20n edge=50p

* ------------------------------------------------------------ device
Xdut topp topn
+ d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ vdd 0 heida_cdac

Vdd vdd 0 {vdd}
Vcm cm  0 {vcm}
Rtp topp cm 1e12
Rtn topn cm 1e12

* ------------------------------------------------------------ controls
Vd17 d17 0 pwl(0 0      {1*period}  0      {1*period+edge}  {vdd})
Vd16 d16 0 pwl(0 {vdd}  {2*period}  {vdd}  {2*period+edge}  0)
Vd15 d15 0 pwl(0 0      {3*period}  0      {3*period+edge}  {vdd})
Vd14 d14 0 pwl(0 {vdd}  {4*period}  {vdd}  {4*period+edge}  0)
Vd13 d13 0 pwl(0 0      {5*period}  0      {5*period+edge}  {vdd})
Vd12 d12 0 pwl(0 {vdd}  {6*period}  {vdd}  {6*period+edge}  0)
Vd11 d11 0 pwl(0 0      {7*period}  0      {7*period+edge}  {vdd})
Vd10 d10 0 pwl(0 {vdd}  {8*period}  {vdd}  {8*period+edge}  0)
Vd9  d9  0 pwl(0 0      {9*period}  0      {9*period+edge}  {vdd})
Vd8  d8  0 pwl(0 {vdd}  {10*period} {vdd}  {10*period+edge} 0)
Vd7  d7  0 pwl(0 0      {11*period} 0      {11*period+edge} {vdd})
Vd6  d6  0 pwl(0 {vdd}  {12*period} {vdd}  {12*period+edge} 0)
Vd5  d5  0 pwl(0 0      {13*period} 0      {13*period+edge} {vdd})
Vd4  d4  0 pwl(0 0      {14*period} 0      {14*period+edge} {vdd})
Vd3  d3  0 pwl(0 0      {15*period} 0      {15*period+edge} {vdd})
Vd2  d2  0 pwl(0 0      {16*period} 0      {16*period+edge} {vdd})
Vd1  d1  0 pwl(0 0      {17*period} 0      {17*period+edge} {vdd})
Vd0  d0  0 pwl(0 0      {18*period} 0      {18*period+edge} {vdd})

* ------------------------------------------------------------ steps
* Gear integration settles each step without the slow point-to-point
* ringing that trapezoidal steps of 1 ns leave on the plates.
.control
tran 1n 380n 0 10n

let index = 1
foreach control 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let before = index * 20e-9 - 0.1e-9
  let late   = index * 20e-9 + 15e-9
  let after  = index * 20e-9 + 19.9e-9
  meas tran p_before find v(topp) at=$&before
  meas tran n_before find v(topn) at=$&before
  meas tran p_late   find v(topp) at=$&late
  meas tran n_late   find v(topn) at=$&late
  meas tran p_after  find v(topp) at=$&after
  meas tran n_after  find v(topn) at=$&after
  let step_p   = p_after - p_before
  let step_n   = n_after - n_before
  let settle_p = p_after - p_late
  let settle_n = n_after - n_late
  echo step d$control topp $&step_p topn $&step_n settle $&settle_p $&settle_n
  let index = index + 1
end
.endc

.end
