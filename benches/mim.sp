* ------------------------------------------------------------------------------
* mim.sp                   Eight-unit MIM group over eight times one unit
* ------------------------------------------------------------------------------
* Each capacitance is read from TOP's ammeter with 1 V AC on one group alone
* and every other node held at AC ground, so that the figure counts only the
* capacitance between that group and TOP. Capacitance from a group to B or to
* another group loads the group sources alone and never reaches the ammeter.
* At 1 MHz a unit's reactance is some 4.6 Mohm, far above any wiring
* resistance.

vmim_top          mim_top          0  0
vmim_g1           mim_g1           0  0  ac 1
vmim_g2           mim_g2           0  0
vmim_g4           mim_g4           0  0
vmim_g8           mim_g8           0  0  ac 0
vmim_gt           mim_gt           0  0
xmim              mim_top mim_g1 mim_g2 mim_g4 mim_g8 mim_gt 0  mim_array

* ==== Measurement =============================================================
* The G1 capacitance must exceed 10 fF, a third of the least unit (29.3 fF
* at ff_cold_rclo), and the G8 capacitance must lie within half a unit of
* eight G1 units, or the deck stops before printing any figure. An open plate
* or a missing unit thus voids the run rather than reading a large error. The
* test is written so that a missing capacitance or a NaN also fails it.
*
* The second analysis starts a new plot, so the G1 value is fetched by the
* name of the first.

.control
set num_threads=1
ac lin 1 1meg 1meg
let c1_ff   = imag(i(vmim_top)) / (2 * pi * real(frequency)) * 1e15
set g1_plot = $curplot

alter vmim_g1 acmag = 0
alter vmim_g8 acmag = 1
ac lin 1 1meg 1meg
let c8_ff   = imag(i(vmim_top)) / (2 * pi * real(frequency)) * 1e15
let c1_ff   = {$g1_plot}.c1_ff

let least_c1_ff = 10

if c1_ff > least_c1_ff & c8_ff > 7.5 * c1_ff & c8_ff < 8.5 * c1_ff
  let ratio_error_pct = (c8_ff / (8 * c1_ff) - 1) * 100
  print ratio_error_pct
  print c1_ff c8_ff
else
  echo Error: the G1 capacitance is under 10 fF or G8 does not hold eight units
  quit 1
end
.endc

.end
