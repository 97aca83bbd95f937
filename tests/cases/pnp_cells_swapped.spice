* ------------------------------------------------------------------------------
* pnp_cells_swapped.spice  PNP cell with base and collector swapped
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 B C E sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_unit
