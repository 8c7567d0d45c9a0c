* mim: group ratio of prim_mim_cc by charge steps on a floating top plate
* ----------------------------------------------------------------------
* mim.sp  each group against its count of 1-unit groups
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
V4   c4  0 pwl(0 0 40n 0 41n {vdd})
V2   c2  0 pwl(0 0 50n 0 51n {vdd})
V1b  c1b 0 0

.tran 0.1n 60n

* ------------------------------------------------------------ figures
.meas tran start  find v(top) at=5n
.meas tran middle find v(top) at=25n
.meas tran final  find v(top) at=38n
.meas tran after4 find v(top) at=48n
.meas tran after2 find v(top) at=58n
.meas tran ratio_error_pct  param='100 * ((middle - start) / (8 * (final - middle)) - 1)'
.meas tran group4_error_pct param='100 * ((after4 - final) / (4 * (final - middle)) - 1)'
.meas tran group2_error_pct param='100 * ((after2 - after4) / (2 * (final - middle)) - 1)'

.end
