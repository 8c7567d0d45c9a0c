.param
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq Poly resistor
+ sw_mm_sky130_fd_pr__res_xhigh_po = 2.320e-02 ;  half of the kit's value
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head
