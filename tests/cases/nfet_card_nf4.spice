* nfet_card
* Written by the trillage netlister from the catalogue.

.subckt nfet_card D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=4 m=1
.ends nfet_card

