* ------------------------------------------------------------------------------
* mim_cells_substrate.spice  Kit units with 20 fF from G1 to B
* ------------------------------------------------------------------------------
* The 20 fF stands for G1 wiring over the substrate, which the bench must
* not count.

.subckt mim_array TOP G1 G2 G4 G8 GT B
XC1  TOP G1  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC2  TOP G2  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC3  TOP G2  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC4  TOP G4  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC5  TOP G4  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC6  TOP G4  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC7  TOP G4  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC8  TOP G8  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC9  TOP G8  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC10 TOP G8  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC11 TOP G8  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC12 TOP G8  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC13 TOP G8  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC14 TOP G8  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC15 TOP G8  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC16 TOP GT  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC17 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC18 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC19 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC20 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC21 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC22 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC23 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC24 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC25 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC26 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC27 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC28 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC29 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC30 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC31 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC32 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC33 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC34 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC35 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC36 B   B   sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
CG1B G1  B   20f
.ends mim_array
