* ------------------------------------------------------------------------------
* pair_dnw_cells_open.spice  Pocket pair with the B drain open
* ------------------------------------------------------------------------------

.subckt ndiffpair_dnw DA DB GA GB S B NW
XMA DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB NC GB S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
.ends ndiffpair_dnw
