* ------------------------------------------------------------------------------
* pnp_cells_stray_low.spice Kit device, 78 Mohm from emitter to ground
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 C  B  E  sky130_fd_pr__pnp_05v5_W0p68L0p68
RS E  0  78meg
.ends pnp_unit
