* library whose tt_mm section sets no mismatch_factor
.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.endl tt_mm
