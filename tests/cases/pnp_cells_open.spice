* ------------------------------------------------------------------------------
* pnp_cells_open.spice     PNP cell with the emitter left open
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 C B NC sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_unit
