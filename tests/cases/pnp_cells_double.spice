* ------------------------------------------------------------------------------
* pnp_cells_double.spice   PNP cell as two bare kit devices in parallel
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_unit
