* ------------------------------------------------------------------------------
* pair_cells_faint.spice   Pair cell whose A drain carries just under 1 uA
* ------------------------------------------------------------------------------
* The cell of the weak case with 8.13 uA fed into each drain, which leaves
* 0.955 uA on DA at zero input, just under the bench's floor of 1 uA. The
* currents still cross at +10 mV, so the floor alone voids the run.

.subckt ndiffpair DA DB GA GB S B
VOS GA GAI 10m
XMA DA GAI S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB DB GB  S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
IDA 0  DA  8.13u
IDB 0  DB  8.13u
.ends ndiffpair
