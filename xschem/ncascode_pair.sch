v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* ncascode_pair.sch        NMOS cascode pair, separate sources, golden schematic
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -60 {lab=DA}
N 20 -60 80 -60 {lab=DA}
N -80 0 -20 0 {lab=G}
N 20 30 20 60 {lab=SA}
N 20 60 80 60 {lab=SA}
N 20 0 80 0 {lab=B}
N 300 -30 300 -60 {lab=DB}
N 300 -60 360 -60 {lab=DB}
N 200 0 260 0 {lab=G}
N 300 30 300 60 {lab=SB}
N 300 60 360 60 {lab=SB}
N 300 0 360 0 {lab=B}
N 580 -30 580 -60 {lab=SA}
N 580 -60 640 -60 {lab=SA}
N 480 0 540 0 {lab=B}
N 580 30 580 60 {lab=B}
N 580 60 640 60 {lab=B}
N 580 0 640 0 {lab=B}
N 860 -30 860 -60 {lab=SB}
N 860 -60 920 -60 {lab=SB}
N 760 0 820 0 {lab=B}
N 860 30 860 60 {lab=B}
N 860 60 920 60 {lab=B}
N 860 0 920 0 {lab=B}
C {devices/iopin.sym} 1200 -120 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} 1200 -60 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=G}
C {devices/iopin.sym} 1200 60 0 0 {name=p4 lab=SA}
C {devices/iopin.sym} 1200 120 0 0 {name=p5 lab=SB}
C {devices/iopin.sym} 1200 180 0 0 {name=p6 lab=B}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 360 60 0 1 {name=l7 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l9 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 640 60 0 1 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 640 0 0 1 {name=l12 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l13 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 920 60 0 1 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA
L=0.5
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MB
L=0.5
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MDA
L=0.5
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MDB
L=0.5
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
