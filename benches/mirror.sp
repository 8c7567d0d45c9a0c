* mirror: output currents and output resistance of prim_mirror_n at 10 uA
* ----------------------------------------------------------------------
* mirror.sp  ratio errors of both outputs and Rout of the 1:1 output
* ----------------------------------------------------------------------

.option num_threads=1 abstol=1e-15

* ------------------------------------------------------------ device
* Wide-swing bias: the mirror gates sit on the reference drain, and the
* cascode gate 0.35 V above it keeps the mirror devices saturated.
Xdut  in out1 out4 in c 0 0 prim_mirror_n
Vdd   vdd 0 {vdd}
Iref  vdd in dc 10u
Vbias c in dc 0.35
Vout1 out1 0 {vdd/2}
Vout4 out4 0 {vdd/2}

* ------------------------------------------------------------ figures
* Rout from a 0.2 V step of OUT1 about half the supply
.control
op
let ratio1_error_pct = 100 * (-i(vout1) / 10u - 1)
let ratio4_error_pct = 100 * (-i(vout4) / 40u - 1)
let vin_mv = 1000 * v(in)
print ratio1_error_pct ratio4_error_pct vin_mv
let iout_low = -i(vout1)
let vout_high = v(out1) + 0.2
set iout_low = $&iout_low
alter vout1 dc = $&vout_high
op
let rout_mohm = 0.2 / (-i(vout1) - $iout_low) / 1e6
print rout_mohm
.endc

.end
