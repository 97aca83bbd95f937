* ------------------------------------------------------------------------------
* pnp_cells_garbled.spice  PNP cell cut off inside its device line
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 C B E sky130_fd_pr__pnp_05v
.ends pnp_unit
