* pair: offset of prim_pair_n with both devices diode-connected at 10 uA
* ----------------------------------------------------------------------
* pair.sp  V(DA) - V(DB) at equal drain currents
* ----------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------ device
Xdut da db da db 0 0 prim_pair_n
Vdd  vdd 0 {vdd}
Ia   vdd da dc 10u
Ib   vdd db dc 10u

* ------------------------------------------------------------ figures
.control
op
let offset_mv = 1000 * (v(da) - v(db))
let vgs_mv = 1000 * v(da)
print offset_mv vgs_mv
.endc

.end
