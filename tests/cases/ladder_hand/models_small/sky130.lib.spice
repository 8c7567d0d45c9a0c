.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.endl
