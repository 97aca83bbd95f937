* ------------------------------------------------------------------------------
* pair_cells_far.spice  Pair cell with 30 mV in series with GA
* ------------------------------------------------------------------------------

.subckt ndiffpair DA DB GA GB S B
VOS GA GAI 30m
XMA DA GAI S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB DB GB  S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
.ends ndiffpair
