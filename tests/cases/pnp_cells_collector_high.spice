* ------------------------------------------------------------------------------
* pnp_cells_collector_high.spice Kit device, 1.58 Mohm from emitter to base
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 C  B  E  sky130_fd_pr__pnp_05v5_W0p68L0p68
RP E  B  1.58meg
.ends pnp_unit
