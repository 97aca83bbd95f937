* ------------------------------------------------------------------------------
* pnp_cells_floating_collector.spice PNP cell with its port C touched by nothing
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 NC B E sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_unit
