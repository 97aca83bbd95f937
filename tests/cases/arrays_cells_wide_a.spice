* ------------------------------------------------------------------------------
* arrays_cells_wide_a.spice  A fingers drawn 1 % wider than B's
* ------------------------------------------------------------------------------

.subckt nmos_interdigitated DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=2.02 nf=1 m=4
XMB DB GB S B sky130_fd_pr__nfet_01v8 L=1 W=2    nf=1 m=4
.ends nmos_interdigitated

.subckt pmos_common_centroid DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__pfet_01v8 L=1 W=2.02 nf=1 m=4
XMB DB GB S B sky130_fd_pr__pfet_01v8 L=1 W=2    nf=1 m=4
.ends pmos_common_centroid
