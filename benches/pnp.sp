* ------------------------------------------------------------------------------
* pnp.sp                   PNP emitter-base voltage at 1 uA and 10 uA
* ------------------------------------------------------------------------------
* The figures read V(E) - V(B) at the cell's ports, in mV, so they include the
* drop of the cell's own emitter and base resistance. The kit device's IKF of
* 33 uA makes high injection felt already at 10 uA, and the slope over the
* decade reads some 9 mV above n UT ln 10 on the bare kit device at 27 C.

* ==== PNP with base and collector at 0 V ======================================

ipnp_emitter      0                pnp_feed     1u
vpnp_emitter      pnp_feed         pnp_emitter  0
vpnp_base         pnp_base         0            0
vpnp_collector    pnp_collector    0            0
xpnp              pnp_collector pnp_base pnp_emitter  pnp_unit

* ==== Measurement =============================================================
* At both currents the collector must return more than half of the emitter
* current and the base more than 0.5 % of it, or the deck stops before
* printing any figure. The least expected shares are 84 % at ff -40 C and
* 3.0 % at ss 125 C. An open emitter leaves no solution, and a floating base
* or collector, or the two swapped, leaves a terminal below its share. The
* swap would not move the figures, since both terminals sit at 0 V. The base
* and collector together must also return the forced current within 1 %. The
* test is written so that a missing figure or a NaN also fails it.

.control
set num_threads=1
dc ipnp_emitter 1u 10u 9u

let emitter_ua      = i(vpnp_emitter)   * 1e6
let base_ua         = i(vpnp_base)      * 1e6
let collector_ua    = i(vpnp_collector) * 1e6
let veb_mv          = (v(pnp_emitter) - v(pnp_base)) * 1e3
let points          = length(emitter_ua)
let collector_share = vecmin(collector_ua / emitter_ua)
let base_share      = vecmin(base_ua / emitter_ua)
let stray           = vecmax(abs((base_ua + collector_ua) / emitter_ua - 1))
let least_collector = 0.5
let least_base      = 0.005
let most_stray      = 0.01

if points = 2 & collector_share > least_collector & base_share > least_base & stray < most_stray
  let vbe_1u_mv    = veb_mv[0]
  let vbe_10u_mv   = veb_mv[1]
  let vbe_slope_mv = vbe_10u_mv - vbe_1u_mv
  let beta_1u      = collector_ua[0] / base_ua[0]
  let beta_10u     = collector_ua[1] / base_ua[1]
  print vbe_1u_mv vbe_slope_mv
  print vbe_10u_mv beta_1u beta_10u
else
  echo Error: the sweep is short or a terminal returns too little of the emitter current
  quit 1
end
.endc

.end
