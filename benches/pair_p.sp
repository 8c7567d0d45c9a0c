* pair_p: offset of prim_pair_p with both devices diode-connected at 10 uA
* ----------------------------------------------------------------------
* pair_p.sp  Vsg(A) - Vsg(B) at equal drain currents
* ----------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------ device
Xdut da db da db vdd vdd prim_pair_p
Vdd  vdd 0 {vdd}
Ia   da 0 dc 10u
Ib   db 0 dc 10u

* ------------------------------------------------------------ figures
.control
op
let offset_mv = 1000 * (v(db) - v(da))
let vsg_mv = 1000 * (v(vdd) - v(da))
print offset_mv vsg_mv
.endc

.end
