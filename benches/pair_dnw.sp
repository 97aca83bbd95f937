* ------------------------------------------------------------------------------
* pair_dnw.sp              Pocket pair input offset, body tied to the tail
* ------------------------------------------------------------------------------
* The offset is the differential input V(GA) - V(GB) at which the two drain
* currents are equal, found by a sweep over +-20 mV in 0.1 mV steps and linear
* interpolation. The pocket body is tied to the tail, as in the column
* amplifier, and the n-well ring is held at vdd, above every other node. The
* deck sets no seed, so that the mismatch rows draw theirs from the sign-off
* run.

.param common_mode  = 0.9
.param drain_bias   = 1.2
.param tail_current = 20u

* ==== Inputs about the common mode ============================================

vdnw_common       dnw_common       0  {common_mode}
vdnw_diff         dnw_diff         0  0
ednw_ga           dnw_ga           dnw_common  dnw_diff 0   0.5
ednw_gb           dnw_gb           dnw_common  dnw_diff 0  -0.5

* ==== Pair in its pocket with its drains held =================================

vdnw_da           dnw_da           0  {drain_bias}
vdnw_db           dnw_db           0  {drain_bias}
vdnw_well         dnw_well         0  {vdd}
idnw_tail         dnw_s            0  {tail_current}
xdnw              dnw_da dnw_db dnw_ga dnw_gb dnw_s dnw_s dnw_well  ndiffpair_dnw

* ==== Measurement =============================================================
* Each drain current must exceed 1 uA, a tenth of its share of the tail, at
* zero input, and the current difference must change sign inside the sweep,
* or the deck stops before printing any figure. The test is written so that a
* missing current or a NaN also fails it.

.control
set num_threads=1
dc vdnw_diff -20m 20m 0.1m

let da_ua            = -i(vdnw_da) * 1e6
let db_ua            = -i(vdnw_db) * 1e6
let difference_ua    = da_ua - db_ua
let middle           = floor(length(dnw_diff) / 2)
let last             = length(dnw_diff) - 1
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
