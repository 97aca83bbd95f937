* ------------------------------------------------------------------------------
* pair.sp                  Differential pair input offset voltage
* ------------------------------------------------------------------------------
* The offset is the differential input V(GA) - V(GB) at which the two drain
* currents are equal, found by a sweep over +-20 mV in 0.1 mV steps and linear
* interpolation. The deck sets no seed, so that the mismatch rows draw theirs
* from the sign-off run.

.param common_mode  = 0.9
.param drain_bias   = 1.2
.param tail_current = 20u

* ==== Inputs about the common mode ============================================

vpair_common      pair_common      0  {common_mode}
vpair_diff        pair_diff        0  0
epair_ga          pair_ga          pair_common  pair_diff 0   0.5
epair_gb          pair_gb          pair_common  pair_diff 0  -0.5

* ==== Pair with its drains held ===============================================

vpair_da          pair_da          0  {drain_bias}
vpair_db          pair_db          0  {drain_bias}
ipair_tail        pair_s           0  {tail_current}
xpair             pair_da pair_db pair_ga pair_gb pair_s 0  ndiffpair

* ==== Measurement =============================================================
* Each drain current must exceed 1 uA, a tenth of its share of the tail, at
* zero input, and the current difference must change sign inside the sweep,
* or the deck stops before printing any figure. The test is written so that a
* missing current or a NaN also fails it.

.control
set num_threads=1
dc vpair_diff -20m 20m 0.1m

let da_ua            = -i(vpair_da) * 1e6
let db_ua            = -i(vpair_db) * 1e6
let difference_ua    = da_ua - db_ua
let middle           = floor(length(pair_diff) / 2)
let last             = length(pair_diff) - 1
let least_current_ua = 1

if da_ua[middle] > least_current_ua & db_ua[middle] > least_current_ua & difference_ua[0] < 0 & difference_ua[last] > 0
  meas dc vos_v when difference_ua = 0
  let vos_mv = vos_v * 1e3
  print vos_mv
else
  echo Error: a drain current is below 1 uA or the currents do not cross within +-20 mV
  quit 1
end
.endc

.end
