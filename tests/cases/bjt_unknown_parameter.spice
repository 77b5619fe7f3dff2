* model card whose nf names a parameter the card does not set
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
Q1 c b e c testmodel
.model testmodel pnp level = 1
+ nf = '1.000*dkmissing'
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
