* ------------------------------------------------------------------------------
* rstring_cells_missing.spice  A lone kit segment under another name, no string
* ------------------------------------------------------------------------------

.subckt rstring_segment R0 R1 B
XR1 R0 R1 B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
.ends rstring_segment
