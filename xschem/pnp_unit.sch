v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* pnp_unit.sch             Vertical pnp_05v5, golden schematic
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 60 {lab=C}
N 20 60 80 60 {lab=C}
N -80 0 -20 0 {lab=B}
N 20 -30 20 -60 {lab=E}
N 20 -60 80 -60 {lab=E}
C {devices/iopin.sym} 300 -60 0 0 {name=p1 lab=C}
C {devices/iopin.sym} 300 0 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 300 60 0 0 {name=p3 lab=E}
C {devices/lab_pin.sym} 80 60 0 1 {name=l1 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l3 sig_type=std_logic lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
