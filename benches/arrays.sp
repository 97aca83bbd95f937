* ------------------------------------------------------------------------------
* arrays.sp                Device A over device B drain current
* ------------------------------------------------------------------------------
* Both devices of each array see the same gate and drain voltages, and each
* drain current is read from its own drain source, so that the figure reads
* what the layout adds to one device and not the other. At VSG = 0.9 V the
* PMOS runs in weak inversion, with gm/ID of 17 /V against the NMOS's 6 /V at
* tt, so its figure weighs a threshold shift about three times as heavily.

.param bias = 0.9

vsupply           vdd              0  {vdd}

* ==== NMOS interdigitated at VGS = VDS = 0.9 V ================================

vnmos_da          nmos_da          0  {bias}
vnmos_db          nmos_db          0  {bias}
vnmos_gate        nmos_gate        0  {bias}
xnmos             nmos_da nmos_db nmos_gate nmos_gate 0 0  nmos_interdigitated

* ==== PMOS common centroid at VSG = VSD = 0.9 V ===============================

vpmos_da          pmos_da          0  {vdd-bias}
vpmos_db          pmos_db          0  {vdd-bias}
vpmos_gate        pmos_gate        0  {vdd-bias}
xpmos             pmos_da pmos_db pmos_gate pmos_gate vdd vdd  pmos_common_centroid

* ==== Measurement =============================================================
* Every drain current must exceed 1 nA, some 18 times below the least
* expected (the PMOS at ff_cold_rclo, 18 nA), or the deck stops before
* printing any figure. An open drain reads 0 and voids the run rather than a
* -100 % match. The test is written so that a missing current or a NaN also
* fails it.

.control
set num_threads=1
op

let nmos_a_ua        = -i(vnmos_da) * 1e6
let nmos_b_ua        = -i(vnmos_db) * 1e6
let pmos_a_ua        =  i(vpmos_da) * 1e6
let pmos_b_ua        =  i(vpmos_db) * 1e6
let least_current_ua = 1e-3

if nmos_a_ua > least_current_ua & nmos_b_ua > least_current_ua & pmos_a_ua > least_current_ua & pmos_b_ua > least_current_ua
  let nmos_match_pct = (nmos_a_ua / nmos_b_ua - 1) * 100
  let pmos_match_pct = (pmos_a_ua / pmos_b_ua - 1) * 100
  print nmos_match_pct pmos_match_pct
  print nmos_a_ua nmos_b_ua
  print pmos_a_ua pmos_b_ua
else
  echo Error: an array drain current is missing or below 1 nA
  quit 1
end
.endc

.end
