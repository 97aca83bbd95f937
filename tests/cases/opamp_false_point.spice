* ------------------------------------------------------------------------------
* opamp_false_point.spice  Single-pole stand-in held at a false point
* ------------------------------------------------------------------------------
* The stand-in of opamp_single_pole.spice, written here as a test input, with
* its bias net VBN driven to -1 V as in the false point of finding R20. The
* loop itself is sound, so only the rails check can void the run.

.subckt bias VDD VSS VBN VBP VBPC VBNC
XRB    VDD rs VSS  sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
isink  rs  VSS     10u
.ends bias

.subckt opamp INP INN OUT VDD VSS
gamp     VSS OUT INP INN  2m
routput  OUT VSS          1Meg
coutput  OUT VSS          8p
rinput   INN VSS          1Meg
rsupply  VDD VSS          18k
vfalse   VBN VSS          -1
Xbias    VDD VSS VBN VBP VBPC VBNC  bias
.ends opamp
