* ------------------------------------------------------------------------------
* pair_dnw_cells_offset.spice  Pocket pair, 0.5 mV in series with GA
* ------------------------------------------------------------------------------
* The A gate sits 0.5 mV below GA, so the currents cross at V(GA) - V(GB) =
* +0.5 mV.

.subckt ndiffpair_dnw DA DB GA GB S B NW
VOS GA GAI 0.5m
XMA DA GAI S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB DB GB  S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
.ends ndiffpair_dnw
