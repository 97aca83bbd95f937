* ------------------------------------------------------------------------------
* pnp_cells_collector_low.spice Kit device, 1.55 Mohm from emitter to base
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 C  B  E  sky130_fd_pr__pnp_05v5_W0p68L0p68
RP E  B  1.55meg
.ends pnp_unit
