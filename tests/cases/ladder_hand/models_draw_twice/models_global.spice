.param
+ sw_mm_sky130_fd_pr__res_xhigh_po = 2.320e-02 ;  first
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  second
