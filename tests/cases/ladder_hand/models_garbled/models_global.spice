.param
+ sw_mm_sky130_fd_pr__res_xhigh_po = 2.320e-02x ;  trailing letter
