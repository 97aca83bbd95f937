* ------------------------------------------------------------------------------
* pnp_cells_kit.spice      PNP cell as one bare kit device, no wiring
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_unit
