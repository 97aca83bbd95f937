* ------------------------------------------------------------------------------
* pair_dnw_cells_missing.spice  The ring pair alone, no pocket pair
* ------------------------------------------------------------------------------

.subckt ndiffpair DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB DB GB S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
.ends ndiffpair
