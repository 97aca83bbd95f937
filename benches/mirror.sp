* ------------------------------------------------------------------------------
* mirror.sp                Mirror output over nominal ratio times input
* ------------------------------------------------------------------------------
* Each mirror runs at 10 uA per unit. The output drain is held at the diode's
* own voltage by a unity VCVS through a 0 V ammeter, so that channel-length
* modulation drops out and the figure reads what the layout adds.

.param unit_current = 10u

vsupply           vdd              0  {vdd}

* ==== NMOS mirror, 1:4 ========================================================

inmirror_in       vdd              nmirror_feed  {unit_current}
vnmirror_in       nmirror_feed     nmirror_in    0
enmirror_hold     nmirror_hold     0  nmirror_in 0  1
vnmirror_out      nmirror_hold     nmirror_out   0
xnmirror          nmirror_in nmirror_out 0  nmirror

* ==== PMOS mirror, 1:1 ========================================================

vpmirror_in       pmirror_in       pmirror_feed  0
ipmirror_in       pmirror_feed     0  {unit_current}
epmirror_hold     pmirror_hold     0  pmirror_in 0  1
vpmirror_out      pmirror_out      pmirror_hold  0
xpmirror          pmirror_in pmirror_out vdd  pmirror

* ==== Measurement =============================================================
* Every current must exceed 1 uA, a tenth of the input, or the deck stops
* before printing any figure. An output left open reads 0 and voids the run
* rather than a -100 % error. The test is written so that a missing current
* or a NaN also fails it.

.control
set num_threads=1
op

let nmirror_in_ua    = i(vnmirror_in)  * 1e6
let nmirror_out_ua   = i(vnmirror_out) * 1e6
let pmirror_in_ua    = i(vpmirror_in)  * 1e6
let pmirror_out_ua   = i(vpmirror_out) * 1e6
let least_current_ua = 1

if nmirror_in_ua > least_current_ua & nmirror_out_ua > least_current_ua & pmirror_in_ua > least_current_ua & pmirror_out_ua > least_current_ua
  let nmirror_error_pct = (nmirror_out_ua / (4 * nmirror_in_ua) - 1) * 100
  let pmirror_error_pct = (pmirror_out_ua / (1 * pmirror_in_ua) - 1) * 100
  print nmirror_error_pct pmirror_error_pct
  print nmirror_in_ua nmirror_out_ua
  print pmirror_in_ua pmirror_out_ua
else
  echo Error: a mirror current is missing or below 1 uA
  quit 1
end
.endc

.end
