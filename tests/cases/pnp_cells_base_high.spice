* ------------------------------------------------------------------------------
* pnp_cells_base_high.spice Kit device, 730 kohm from emitter to collector
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
X1 C  B  E  sky130_fd_pr__pnp_05v5_W0p68L0p68
RC E  C  730k
.ends pnp_unit
