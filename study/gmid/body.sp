* ------------------------------------------------------------------------------
* body.sp                  Threshold shift with the source above the body
* ------------------------------------------------------------------------------
* Each device is a diode at a fixed current, once with its source on the body
* and again with the source raised. The shift is the rise of |VGS| at equal
* current. The NMOS is MB2's finger at the beta multiplier's current, and the
* PMOS a cascode finger. The make target puts the tt .lib line in front.

.temp 27

vsupply           vdd              0  1.8

* ==== NMOS ====================================================================

inmos_flat        0 nmos_flat         1.46u
xnmos_flat        nmos_flat nmos_flat 0 0          sky130_fd_pr__nfet_01v8  L=1 W=2 nf=1 m=32
inmos_low         0 nmos_low          1.46u
xnmos_low         nmos_low nmos_low nmos_low_source 0  sky130_fd_pr__nfet_01v8  L=1 W=2 nf=1 m=32
vnmos_low         nmos_low_source  0  0.07
inmos_high        0 nmos_high         1.46u
xnmos_high        nmos_high nmos_high nmos_high_source 0  sky130_fd_pr__nfet_01v8  L=1 W=2 nf=1 m=32
vnmos_high        nmos_high_source 0  0.3

* ==== PMOS ====================================================================

ipmos_flat        pmos_flat 0         14u
xpmos_flat        pmos_flat pmos_flat vdd vdd     sky130_fd_pr__pfet_01v8  L=0.35 W=1.86 nf=1 m=6
ipmos_high        pmos_high 0         14u
xpmos_high        pmos_high pmos_high pmos_high_source vdd  sky130_fd_pr__pfet_01v8  L=0.35 W=1.86 nf=1 m=6
vpmos_high        vdd pmos_high_source  0.28

.control
set num_threads=1
op
print all > op.txt
let nmos_shift_70m_v  = v(nmos_low) - 0.07 - v(nmos_flat)
let nmos_shift_300m_v = v(nmos_high) - 0.3 - v(nmos_flat)
let pmos_shift_280m_v = (1.8 - 0.28 - v(pmos_high)) - (1.8 - v(pmos_flat))
print nmos_shift_70m_v nmos_shift_300m_v pmos_shift_280m_v
.endc

.end
