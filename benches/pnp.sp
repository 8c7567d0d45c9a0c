* pnp: Vbe of prim_pnp_068 at 1 uA and 10 uA emitter current
* ----------------------------------------------------------------------
* pnp.sp  emitter forced, base and collector at 0 V
* ----------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------ devices
Xq1  e1  0 0 prim_pnp_068
Xq10 e10 0 0 prim_pnp_068
Vdd  vdd 0 {vdd}
I1   vdd e1  dc 1u
I10  vdd e10 dc 10u

* ------------------------------------------------------------ figures
.control
op
let vbe_mv = 1000 * v(e1)
let vbe10_mv = 1000 * v(e10)
let dvbe_mv = 1000 * (v(e10) - v(e1))
print vbe_mv vbe10_mv dvbe_mv
.endc

.end
