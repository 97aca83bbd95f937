* ------------------------------------------------------------------------------
* loop.sp                  Loop gain of the amplifier as a unity-gain follower
* ------------------------------------------------------------------------------
* The loop is broken between OUT and INN by a Tian probe, a zero-volt source
* in series and a current source into OUT. The first AC run drives the
* voltage source and the second the current source. With v the voltage at
* OUT and i the current from OUT through the probe to INN in each run, the
* loop gain is
*
*     T = -1/(1 - 1/f),  f = 2*(i1*v2 - v1*i2) + v1 + i2
*
* after Tian, Wiedmann and Middlebrook, and it is positive at low frequency
* in a loop of negative feedback. The run script sets input_level and puts
* signoff's header of the corner and the netlist in front of the deck. The
* bias current is read in a head of RB, a plain resistor of the project's
* copy.

* Without it the follower at ss_cold, 0.8 V settled on a false point with
* nodes at -1 V and 1e15 V, and ngspice reported nothing (finding R20).
.options gminsteps=0

.param load = 2p

vsupply           vdd              0  {vdd}
vinput            inp              0  {input_level}
xamp              inp inn out vdd 0  opamp
cload             out              0  {load}

* ==== Probe ===================================================================

vprobe            out              inn  dc 0  ac 1
iprobe            0                out  dc 0  ac 0

* ==== Measurement =============================================================
* The loop must be one of negative feedback at 1 mHz and cross 0 dB, or the
* deck stops before printing any figure of the loop.

.control
set num_threads=1
op
print all > op.txt
let idd_ua   = -i(vsupply) * 1e6
let ibias_ua = abs(@r.xamp.xbias.xrb.x0.rend1[i]) * 1e6
print idd_ua ibias_ua

ac dec 40 1m 10g
let v1 = v(out)
let i1 = i(vprobe)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1m 10g
let v2 = v(out)
let i2 = i(vprobe)

let f          = 2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2
let loop_gain  = -1 / (1 - 1 / f)
let gain_db    = db(loop_gain)
let phase_deg  = 180 / pi * cph(loop_gain)
let dc_gain_db = gain_db[0]
let dc_phase   = phase_deg[0]

if dc_gain_db > 0 & abs(dc_phase) < 45
  meas ac ugb_hz when gain_db = 0 fall = 1
  meas ac crossing_phase find phase_deg at = ugb_hz
  let ugb_mhz = ugb_hz / 1e6
  let pm_deg  = 180 + crossing_phase
  print dc_gain_db ugb_mhz pm_deg
else
  echo Error: the loop gain at 1 mHz is $&dc_gain_db dB at $&dc_phase degrees where a loop of negative feedback above 0 dB is needed
  quit 1
end
.endc

.end
