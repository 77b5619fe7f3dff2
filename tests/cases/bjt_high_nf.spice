* model card with nf just past the accepted range
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param dknfpp5x = 1.2001
Q1 c b e c testmodel
.model testmodel pnp level = 1
+ nf = '1.000*dknfpp5x'
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
