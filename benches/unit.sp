* ------------------------------------------------------------------------------
* unit.sp                  Extracted over model drain current
* ------------------------------------------------------------------------------
* The reference is the kit device drawn as the extraction writes it, four
* single fingers. The kit scales its corner threshold shift by the instance's
* whole W, so one W = 4 um, nf = 4 instance differs from four 1 um fingers by
* -2.9 % at ss_hot_rchi and +3.8 % at ff_cold_rclo, and equals them at tt. The
* nf = 4 instances are kept for the record and bind nothing.
*
* The kit devices carry no ad, as, pd, ps, nrd, nrs, sa, sb or sd, as in the
* schematic netlists of the unit cells. The xschem symbol's nrd = nrs = 0.29/W
* would lower the reference NMOS current by about 1.1 %.

.param bias = 0.9

* ==== NMOS at VGS = VDS = 0.9 V ===============================================

vnmos_drain       nmos_drain       0  {bias}
vnmos_gate        nmos_gate        0  {bias}
xnmos             nmos_drain nmos_gate 0 0  nmos_unit

vnref_drain       nref_drain       0  {bias}
vnref_gate        nref_gate        0  {bias}
xnref             nref_drain nref_gate 0 0  sky130_fd_pr__nfet_01v8  L=0.5 W=1 nf=1 m=4

vnfour_drain      nfour_drain      0  {bias}
xnfour            nfour_drain nref_gate 0 0  sky130_fd_pr__nfet_01v8  L=0.5 W=4 nf=4

* ==== PMOS at VSG = VSD = 0.9 V ===============================================

vpmos_source      pmos_source      0  {vdd}
vpmos_drain       pmos_drain       0  {vdd-bias}
vpmos_gate        pmos_gate        0  {vdd-bias}
xpmos             pmos_drain pmos_gate pmos_source pmos_source  pmos_unit

vpref_source      pref_source      0  {vdd}
vpref_drain       pref_drain       0  {vdd-bias}
vpref_gate        pref_gate        0  {vdd-bias}
xpref             pref_drain pref_gate pref_source pref_source  sky130_fd_pr__pfet_01v8  L=0.5 W=2 nf=1 m=4

vpfour_drain      pfour_drain      0  {vdd-bias}
xpfour            pfour_drain pref_gate pref_source pref_source  sky130_fd_pr__pfet_01v8  L=0.5 W=8 nf=4

* ==== Measurement =============================================================
* Every drain current must exceed 1 nA, some 70 times below the least expected
* (the PMOS at ff_cold_rclo), or the deck stops before printing any figure. The
* test is written so that a missing current or a NaN also fails it.

.control
set num_threads=1
op

let nmos_id_ua      = -i(vnmos_drain) * 1e6
let nmos_ref_id_ua  = -i(vnref_drain) * 1e6
let nmos_nf4_id_ua  = -i(vnfour_drain) * 1e6
let pmos_id_ua      =  i(vpmos_drain) * 1e6
let pmos_ref_id_ua  =  i(vpref_drain) * 1e6
let pmos_nf4_id_ua  =  i(vpfour_drain) * 1e6
let least_id_ua     = 1e-3

if nmos_id_ua > least_id_ua & nmos_ref_id_ua > least_id_ua & pmos_id_ua > least_id_ua & pmos_ref_id_ua > least_id_ua
  let nmos_ratio = nmos_id_ua / nmos_ref_id_ua
  let pmos_ratio = pmos_id_ua / pmos_ref_id_ua
  print nmos_ratio pmos_ratio
  print nmos_id_ua nmos_ref_id_ua nmos_nf4_id_ua
  print pmos_id_ua pmos_ref_id_ua pmos_nf4_id_ua
else
  echo Error: a unit drain current is missing or below 1 nA
  quit 1
end
.endc

.end
