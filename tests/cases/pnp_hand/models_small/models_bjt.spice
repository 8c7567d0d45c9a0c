* models_bjt.spice  pnp card with round values for the hand check tests
.subckt  sky130_fd_pr__pnp_05v5_W0p68L0p68 c b e mult=1
.param  dkispp = 2.0
+ mm_is = {sw_mm_is*AGAUSS(0,1.0,1)/sqrt(mult)}
Qsky130_fd_pr__pnp_05v5_W0p68L0p68 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68_model
.model sky130_fd_pr__pnp_05v5_W0p68L0p68_model pnp level = 1
+ tref = 27
+ is = '1.0e-016*dkispp / sw_func_rdp*(1+mm_is)'
+ nf = '1.0'
+ bf = '1e12*sw_nw_rs_mult'
+ ise = 0 ne = 2
+ var = 0 ikf = 0
+ re = 0 rb = 0
+ xti = 3 xtb = 0 eg = 1.11
.ends sky130_fd_pr__pnp_05v5_W0p68L0p68
