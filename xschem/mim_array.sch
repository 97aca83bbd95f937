v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* mim_array.sch            Grouped MIM unit array, golden schematic
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 900 -300 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 900 -270 0 0 {name=p2 lab=G1}
C {devices/iopin.sym} 900 -240 0 0 {name=p3 lab=G2}
C {devices/iopin.sym} 900 -210 0 0 {name=p4 lab=G4}
C {devices/iopin.sym} 900 -180 0 0 {name=p5 lab=G8}
C {devices/iopin.sym} 900 -150 0 0 {name=p6 lab=GT}
C {devices/iopin.sym} 900 -120 0 0 {name=p7 lab=B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 sig_type=std_logic lab=G1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l3 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 240 30 0 1 {name=l4 sig_type=std_logic lab=G2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C4 model=cap_mim_m3_1 W=4 L=4 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 sig_type=std_logic lab=G4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C8 model=cap_mim_m3_1 W=4 L=4 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 480 30 0 1 {name=l8 sig_type=std_logic lab=G8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CT model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=GT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 30 0 1 {name=l12 sig_type=std_logic lab=B}
