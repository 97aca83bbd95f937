* ------------------------------------------------------------------------------
* unit_ratio.sp            Second simulation and hand estimate, NMOS unit
* ------------------------------------------------------------------------------
* Run from the project's root after `make`, as ngspice -b doc/checks/unit_ratio.sp.
* It reads the netlist that signoff extracted for nmos_unit. Every device here
* has one finger, so the kit's spinit setting for nf makes no difference.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/signoff/primitives-xschem/netlists/nmos_unit.spice
.temp 27

* ==== Extracted cell against four kit fingers =================================

vcell_drain       cell_drain       0  0.9
vgate             gate             0  0.9
xcell             cell_drain gate 0 0  nmos_unit

vref_drain        ref_drain        0  0.9
xref              ref_drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.5 W=1 nf=1 m=4

* ==== One finger for the hand estimate ========================================

vfinger_drain     finger_drain     0  0.9
xfinger           finger_drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.5 W=1 nf=1

.control
set num_threads=1
op
let ratio = i(vcell_drain) / i(vref_drain)
print ratio

* Source 82.6 ohm per finger; drain 65.6 ohm shared by two fingers, then
* 16.8 ohm of diffusion, as read from the extracted netlist.
let gm   = @m.xfinger.msky130_fd_pr__nfet_01v8[gm]
let gmb  = @m.xfinger.msky130_fd_pr__nfet_01v8[gmbs]
let gds  = @m.xfinger.msky130_fd_pr__nfet_01v8[gds]
let id   = -i(vfinger_drain)
let loss = (gm + gmb + gds) * 82.6 + gds * (2 * 65.6 + 16.8)
let estimate = 1 - loss
print id gm gmb gds estimate
.endc

.end
