* ------------------------------------------------------------------------------
* pair_cells_faint_b.spice Pair cell whose B drain carries just under 1 uA
* ------------------------------------------------------------------------------
* The cell of the faint case with the 10 mV in series with GB instead, so
* that DB carries the smaller current at zero input and the currents cross at
* -10 mV. Each drain is fed 8.13 uA from ground.

.subckt ndiffpair DA DB GA GB S B
VOS GB GBI 10m
XMA DA GA  S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB DB GBI S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
IDA 0  DA  8.13u
IDB 0  DB  8.13u
.ends ndiffpair
