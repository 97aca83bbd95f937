* ------------------------------------------------------------------------------
* op_check.sp              Operating point beside one gm/ID table entry
* ------------------------------------------------------------------------------
* The entry is at tt, 27 C, W = 1 um, L = 0.5 um, |VDS| = 0.9 V and
* |VGS| = 0.7 V. The make target puts the tt .lib line in front of the deck.

.temp 27

vnmos_drain       nmos_drain       0  0.9
vnmos_gate        nmos_gate        0  0.7
xnmos             nmos_drain nmos_gate 0 0  sky130_fd_pr__nfet_01v8  L=0.5 W=1 nf=1

vpmos_drain       pmos_drain       0  -0.9
vpmos_gate        pmos_gate        0  -0.7
xpmos             pmos_drain pmos_gate 0 0  sky130_fd_pr__pfet_01v8  L=0.5 W=1 nf=1

.control
set num_threads=1
op
let nmos_id_w  = -i(vnmos_drain) / 1
let nmos_gm_id = @m.xnmos.msky130_fd_pr__nfet_01v8[gm] / -i(vnmos_drain)
let pmos_id_w  = i(vpmos_drain) / 1
let pmos_gm_id = @m.xpmos.msky130_fd_pr__pfet_01v8[gm] / i(vpmos_drain)
print nmos_id_w nmos_gm_id pmos_id_w pmos_gm_id
.endc

.end
