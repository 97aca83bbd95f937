* ------------------------------------------------------------------------------
* rtemp_cells_open.spice   Resistor string with its top segment left out
* ------------------------------------------------------------------------------

.subckt rstring TOP T1 T2 T3 T4 T5 T6 T7 BOT B
XR1  BOT T1  B  sky130_fd_pr__res_xhigh_po_0p69  l=4
XR2  T1  T2  B  sky130_fd_pr__res_xhigh_po_0p69  l=4
XR3  T2  T3  B  sky130_fd_pr__res_xhigh_po_0p69  l=4
XR4  T3  T4  B  sky130_fd_pr__res_xhigh_po_0p69  l=4
XR5  T4  T5  B  sky130_fd_pr__res_xhigh_po_0p69  l=4
XR6  T5  T6  B  sky130_fd_pr__res_xhigh_po_0p69  l=4
XR7  T6  T7  B  sky130_fd_pr__res_xhigh_po_0p69  l=4
XD1  B   B   B  sky130_fd_pr__res_xhigh_po_0p69  l=4
XD2  B   B   B  sky130_fd_pr__res_xhigh_po_0p69  l=4
.ends rstring
