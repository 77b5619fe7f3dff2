* matching constants without the 5 v pfet one
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03
