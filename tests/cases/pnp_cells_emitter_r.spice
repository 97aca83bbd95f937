* ------------------------------------------------------------------------------
* pnp_cells_emitter_r.spice Bare kit device with 10 kohm in its emitter
* ------------------------------------------------------------------------------

.subckt pnp_unit C B E
RE E  EI 10k
X1 C  B  EI sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_unit
