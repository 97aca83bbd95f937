* ------------------------------------------------------------------------------
* unit_cells_garbled.spice  NMOS cell cut off inside its device line
* ------------------------------------------------------------------------------

.subckt nmos_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=
.ends nmos_unit

.subckt pmos_unit D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=4
.ends pmos_unit
