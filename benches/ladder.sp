* ladder: tap ratios of prim_ladder_8 at DC
* ----------------------------------------------------------------------
* ladder.sp  middle, quarter and eighth taps against their ideal ratios
* ----------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------ device
Xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 0 prim_ladder_8
Vlow  t0 0 0
Vhigh t8 0 {vdd}

* ------------------------------------------------------------ figures
.control
op
let tap_error_pct = 100 * (v(t4) / v(t8) / 0.5 - 1)
let quarter_error_pct = 100 * (v(t2) / v(t8) / 0.25 - 1)
let eighth_error_pct = 100 * (v(t1) / v(t8) / 0.125 - 1)
print tap_error_pct quarter_error_pct eighth_error_pct
.endc

.end
