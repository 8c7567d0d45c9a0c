.subckt  sky130_fd_pr__res_high_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
+ weff = {w-0.056}
+ rhead0 = {188.2/(weff+1.41)}
+ rbody0 = {2000*leff/weff}
+ rhead = {rhead0*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
rend1 r0 t1 r = {rhead}
rbody t1 r1 r = {rbody}
.ends sky130_fd_pr__res_high_po
