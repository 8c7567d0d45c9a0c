* mim: group ratio of prim_mim_cc by charge steps on a floating top plate
* ----------------------------------------------------------------------
* mim.sp  8-unit group against 8 times the 1-unit group
* ----------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------ device
* Rtop only sets the DC level of the floating top plate. Its time
* constant is about 0.3 s, so no charge leaks during the steps.
Xdut top c8 c4 c2 c1a c1b vss prim_mim_cc
Rtop top 0 1e12
Vss  vss 0 0
V8   c8  0 pwl(0 0 10n 0 11n {vdd})
V1a  c1a 0 pwl(0 0 30n 0 31n {vdd})
V4   c4  0 0
V2   c2  0 0
V1b  c1b 0 0

.tran 0.1n 40n

* ------------------------------------------------------------ figures
.meas tran start  find v(top) at=5n
.meas tran middle find v(top) at=25n
.meas tran final  find v(top) at=38n
.meas tran ratio_error_pct param='100 * ((middle - start) / (8 * (final - middle)) - 1)'

.end
