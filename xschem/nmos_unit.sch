v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* nmos_unit.sch            NMOS unit device, golden schematic
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -60 {lab=D}
N 20 -60 100 -60 {lab=D}
N -80 0 -20 0 {lab=G}
N 20 30 20 60 {lab=S}
N 20 60 100 60 {lab=S}
N 20 0 100 0 {lab=B}
C {devices/iopin.sym} 100 -60 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -80 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 100 60 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 100 0 0 0 {name=p4 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
