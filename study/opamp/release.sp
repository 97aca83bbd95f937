* ------------------------------------------------------------------------------
* release.sp               Start-up of the bias and its release
* ------------------------------------------------------------------------------
* The run script puts signoff's header of the corner or sample and the
* netlist in front of the deck. The bias alone is solved at its operating
* point, where the start-up must have let go: the injector MS1 carries
* startup_ua against the bias branch current ibias_ua in RB, the release
* node su sits near VSS, and the pull-up current pullup_ua flows through
* MS2. Two more copies of the bias then start from 0 V on VDD ramps of 1 us
* and 1 ms, and their bias branch currents are read at 1.5 ms. Under
* mismatch each copy draws its own devices, so a sample holds three biases.

.options gminsteps=0

vsupply           vdd              0  {vdd}
xbias             vdd 0 vbn vbp vbpc vbnc  bias

* ==== Ramps ===================================================================

vfast             vdd_fast         0  pwl(0 0 1u {vdd})
vslow             vdd_slow         0  pwl(0 0 1m {vdd})
xfast             vdd_fast 0 fast_vbn fast_vbp fast_vbpc fast_vbnc  bias
xslow             vdd_slow 0 slow_vbn slow_vbp slow_vbpc slow_vbnc  bias

* ==== Measurement =============================================================
* The ramped copies sit at 0 V in the operating point.

.control
set num_threads=1
op
print all > op.txt
let ibias_ua   = abs(@r.xbias.xrb.x0.rend1[i]) * 1e6
let startup_ua = abs(@m.xbias.xms1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let pullup_ua  = abs(@m.xbias.xms2.msky130_fd_pr__nfet_01v8[id]) * 1e6
let su_v       = v(xbias.su)
print ibias_ua startup_ua pullup_ua su_v

save all @r.xfast.xrb.x0.rend1[i] @r.xslow.xrb.x0.rend1[i]
tran 0.1u 1.5m
let fast_ua = abs(@r.xfast.xrb.x0.rend1[i]) * 1e6
let slow_ua = abs(@r.xslow.xrb.x0.rend1[i]) * 1e6
meas tran ramp_fast_ua find fast_ua at = 1.5m
meas tran ramp_slow_ua find slow_ua at = 1.5m
.endc

.end
