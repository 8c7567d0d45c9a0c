* models_global.spice  global parameters for the hand check tests
.param
+ sw_func_rdp = {sw_rdp/197}
+ sw_mm_is = 1.662e-02 ;  PNP IS
