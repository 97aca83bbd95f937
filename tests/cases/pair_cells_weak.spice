* ------------------------------------------------------------------------------
* pair_cells_weak.spice    Pair cell whose A drain carries just over 1 uA
* ------------------------------------------------------------------------------
* The A gate sits 10 mV below GA, so at zero input the A fingers carry
* 9.085 uA and the B fingers 10.915 uA. IDA and IDB each feed 8.03 uA from
* ground into a drain, which leaves 1.055 uA on DA at zero input, just over the
* bench's floor of 1 uA. The fed currents are equal, so the currents still
* cross at +10 mV. At -20 mV the current on DA is -0.73 uA, which the bench
* does not test.

.subckt ndiffpair DA DB GA GB S B
VOS GA GAI 10m
XMA DA GAI S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB DB GB  S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
IDA 0  DA  8.03u
IDB 0  DB  8.03u
.ends ndiffpair
