* ------------------------------------------------------------------------------
* pnp_cells_floating_base.spice PNP cell with its port B touched by nothing
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 C NB E sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_unit
