* ------------------------------------------------------------------------------
* pair_cells_garbled.spice  Pair cell cut off inside its B device line
* ------------------------------------------------------------------------------

.subckt ndiffpair DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB DB GB S B sky130_fd_pr__nfet_01v8 L=
.ends ndiffpair
