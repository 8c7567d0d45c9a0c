.param
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor Ca CBCM data
+ sw_mm_cmim = 4.7e-3
