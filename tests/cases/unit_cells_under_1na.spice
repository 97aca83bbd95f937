* ------------------------------------------------------------------------------
* unit_cells_under_1na.spice  NMOS cell drawing 0.9 nA through a resistor
* ------------------------------------------------------------------------------

.subckt nmos_unit D G S B
RDS D S 1e9
.ends nmos_unit

.subckt pmos_unit D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=4
.ends pmos_unit
