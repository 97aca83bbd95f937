* ------------------------------------------------------------------------------
* arrays_cells_missing.spice  Only the NMOS array, the PMOS one left out
* ------------------------------------------------------------------------------

.subckt nmos_interdigitated DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=4
XMB DB GB S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=4
.ends nmos_interdigitated
