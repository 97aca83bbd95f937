* ------------------------------------------------------------------------------
* unit_cells_over_1na.spice  NMOS cell drawing 1.125 nA through a resistor
* ------------------------------------------------------------------------------

.subckt nmos_unit D G S B
RDS D S 8e8
.ends nmos_unit

.subckt pmos_unit D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=4
.ends pmos_unit
