* 5 v pfet whose delvto carries no mismatch term
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_g5v0d10v5 d g s b phv_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_g5v0d10v5*(0.011*8/l+0.989)}
.ends sky130_fd_pr__pfet_g5v0d10v5
