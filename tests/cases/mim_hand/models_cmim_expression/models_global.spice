.param
+ sw_mm_cmim = {4.700e-03*sw_cmim_nom} ;  MIM capacitor Ca CBCM data
