* ------------------------------------------------------------------------------
* opamp_single_pole.spice  Ideal single-pole stand-in of the amplifier
* ------------------------------------------------------------------------------
* A 2 mS transconductance drives 1 MOhm and 8 pF at OUT, and INN sees 1 MOhm,
* so that the probe's two injections differ. With the deck's 2 pF load the
* loop gain is 1000 with one pole at 31.831 kHz. The bias holds 10 uA in the
* kit's resistor, and the supply draws 100 uA more through 18 kOhm.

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
Xbias    VDD VSS VBN VBP VBPC VBNC  bias
.ends opamp
