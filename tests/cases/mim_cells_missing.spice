* ------------------------------------------------------------------------------
* mim_cells_missing.spice  A lone kit unit under another name, no array
* ------------------------------------------------------------------------------

.subckt mim_unit TOP BOTTOM
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
.ends mim_unit
