* ------------------------------------------------------------------------------
* rstring_cells_open.spice  String with its fourth segment open at T4
* ------------------------------------------------------------------------------

.subckt rstring TOP T1 T2 T3 T4 T5 T6 T7 BOT B
XR1 BOT T1  B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XR2 T1  T2  B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XR3 T2  T3  B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XR4 T3  NC  B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XR5 T4  T5  B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XR6 T5  T6  B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XR7 T6  T7  B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XR8 T7  TOP B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XD1 B   B   B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XD2 B   B   B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
.ends rstring
