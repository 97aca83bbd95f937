* ------------------------------------------------------------------------------
* offset.sp                Offset of the amplifier as a unity-gain follower
* ------------------------------------------------------------------------------
* The run script puts signoff's header of one mismatch sample in front of
* the deck. The offset is taken at the output, V(OUT) - V(INP).

* Under some samples the first Newton steps overflow the power term of the
* kit's resistor equation and ngspice prints an error before gmin stepping
* recovers (seed 18 of the first sizing). Source stepping alone reaches the
* same operating point, within 1 nV, with no error to read past.
.options gminsteps=0

.param load = 2p

vsupply           vdd              0  {vdd}
vinput            inp              0  {input_level}
xamp              inp out out vdd 0  opamp
cload             out              0  {load}

.control
set num_threads=1
op
print all > op.txt
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc

.end
