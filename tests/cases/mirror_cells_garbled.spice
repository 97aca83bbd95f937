* ------------------------------------------------------------------------------
* mirror_cells_garbled.spice  NMOS mirror cut off inside its output line
* ------------------------------------------------------------------------------

.subckt nmirror IN OUT VSS
XMA IN  IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=2
XMB OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=
.ends nmirror

.subckt pmirror IN OUT VDD
XMA IN  IN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=4
XMB OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=4
.ends pmirror
