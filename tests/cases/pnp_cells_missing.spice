* ------------------------------------------------------------------------------
* pnp_cells_missing.spice  A lone NMOS finger under another name, no PNP
* ------------------------------------------------------------------------------

.subckt nmos_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=4
.ends nmos_unit
