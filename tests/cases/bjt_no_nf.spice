* model card without nf
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
Q1 c b e c testmodel
.model testmodel pnp level = 1
+ is = 7.1e-18
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
