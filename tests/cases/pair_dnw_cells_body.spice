* ------------------------------------------------------------------------------
* pair_dnw_cells_body.spice  Pocket pair, one B finger body at 0 V
* ------------------------------------------------------------------------------
* One B finger of eight takes its body from the 0 V node, every other finger
* from B. With B tied to S, the tail sits at 0.9 V - VGS, near 0.27 V, and the
* body effect raises that finger's threshold by about 60 mV, so it carries
* about a third of an ordinary finger's current. The B side then needs more
* gate voltage, and the currents cross near V(GA) - V(GB) = -0.09 x 55 mV =
* -5 mV, 55 mV being I/gm in moderate inversion. Were B held at 0 V, the
* offset would read zero. All eight B fingers on 0 V would give about -53 mV,
* beyond the sweep.

.subckt ndiffpair_dnw DA DB GA GB S B NW
XMA  DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XMB  DB GB S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=7
XMB0 DB GB S 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends ndiffpair_dnw
