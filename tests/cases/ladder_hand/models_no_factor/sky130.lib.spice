.lib tt_mm
.param MC_MM_SWITCH=1
.endl
