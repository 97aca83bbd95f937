v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* rstring.sch              Eight-segment res_xhigh_po string, golden schematic
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1200 -300 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 1200 -270 0 0 {name=p2 lab=T1}
C {devices/iopin.sym} 1200 -240 0 0 {name=p3 lab=T2}
C {devices/iopin.sym} 1200 -210 0 0 {name=p4 lab=T3}
C {devices/iopin.sym} 1200 -180 0 0 {name=p5 lab=T4}
C {devices/iopin.sym} 1200 -150 0 0 {name=p6 lab=T5}
C {devices/iopin.sym} 1200 -120 0 0 {name=p7 lab=T6}
C {devices/iopin.sym} 1200 -90 0 0 {name=p8 lab=T7}
C {devices/iopin.sym} 1200 -60 0 0 {name=p9 lab=BOT}
C {devices/iopin.sym} 1200 -30 0 0 {name=p10 lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 120 0 0 0 {name=R1
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 100 0 0 0 {name=l3 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 0 0 0 {name=R2
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l4 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 240 30 0 1 {name=l5 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 360 0 0 0 {name=R3
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l7 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 360 30 0 1 {name=l8 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 340 0 0 0 {name=l9 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 0 0 0 {name=R4
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l10 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 480 30 0 1 {name=l11 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 0 0 0 {name=R5
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 600 30 0 1 {name=l14 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 0 0 0 {name=R6
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l16 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 720 30 0 1 {name=l17 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 840 0 0 0 {name=R7
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l19 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 840 30 0 1 {name=l20 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 820 0 0 0 {name=l21 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 0 0 0 {name=R8
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l22 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 960 30 0 1 {name=l23 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 940 0 0 0 {name=l24 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1080 0 0 0 {name=RD1
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l26 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l27 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 0 0 0 {name=RD2
L=4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l28 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=B}
