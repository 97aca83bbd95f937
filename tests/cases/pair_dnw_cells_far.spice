* ------------------------------------------------------------------------------
* pair_dnw_cells_far.spice  Pocket pair, 30 mV in series with GA
* ------------------------------------------------------------------------------

.subckt ndiffpair_dnw DA DB GA GB S B NW
VOS GA GAI 30m
XMA DA GAI S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB DB GB  S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
.ends ndiffpair_dnw
