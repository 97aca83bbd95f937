* ------------------------------------------------------------------------------
* mirror_cells_missing.spice  Only the NMOS mirror, the PMOS one left out
* ------------------------------------------------------------------------------

.subckt nmirror IN OUT VSS
XMA IN  IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=2
XMB OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
.ends nmirror
