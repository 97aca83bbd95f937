* ------------------------------------------------------------------------------
* unit_cells_degraded.spice  Unit cells with 25 ohm of source wiring
* ------------------------------------------------------------------------------

.subckt nmos_unit D G S B
XM1 D G SI B sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=4
RS  SI S 25
.ends nmos_unit

.subckt pmos_unit D G S B
XM1 D G SI B sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=4
RS  SI S 25
.ends pmos_unit
