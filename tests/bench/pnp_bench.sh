#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# pnp_bench.sh             Stand-in cells through the pnp bench
# ------------------------------------------------------------------------------

bench_name=pnp
source "$(dirname "$0")/harness.sh"

difference() {
    [ -n "$1" ] && [ -n "$2" ] && awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", a - b }'
}

# ==== Hand values at 27 C =====================================================
# The kit's card holds its values at tref = 30 C, and ngspice scales them to
# T = 300.15 K. The card's tnf1 and tnf2 move nf by only 1e-5 at 27 C.
#
#   UT   = kT/q                                           25.865 mV
#   n UT = 1.028 x 25.865 mV                              26.589 mV
#   IS   = 1.5075e-18 A x 0.9284 x exp(-0.4591 - 0.0109)  8.747e-19 A
#   BF   = 19.35 x 0.95154 x (300.15 / 303.15)^2.2132     18.01
#   IKF  = 33.06 uA x (1 + 3 x 0.0037823)                 33.43 uA
#
# The emitter carries I (1/qb + 1/BF) plus the ISE leakage of 3 to 14 nA, where
# I = IS exp(V / n UT) at the internal junction voltage V. The base charge
# qb = q1 (1 + sqrt(1 + 4 I/IKF)) / 2 with q1 = 1 / (1 - V/VAR) is unusually
# large, since VAR is only 4.3 V and IKF only 33 uA. The hand solution reads
#
#                              1 uA        10 uA
#   I                          1.1651 uA   15.076 uA
#   q1                         1.2086      1.2322
#   qb                         1.2494      1.6478
#   V = n UT ln(I / IS)        742.30 mV   810.37 mV
#   IE x RE of 219 ohm         0.22 mV     2.19 mV
#   IB x RB of 316 ohm         0.02 mV     0.27 mV
#   V(E) - V(B)                742.54 mV   812.83 mV
#
# The slope of 70.29 mV is n UT ln 10 = 61.22 mV, 6.85 mV as qb grows, 1.97 mV
# across RE and 0.25 mV across RB. The bands are 1 mV either side.

# ==== Cases ===================================================================

run pnp_cells_kit; status=$?
kit_vbe=$(figure vbe_1u_mv pnp_cells_kit); kit_slope=$(figure vbe_slope_mv pnp_cells_kit)
expect "a bare kit device reads 742.54 mV at 1 uA ($kit_vbe mV)" \
    "$([ $status -eq 0 ] && within "$kit_vbe" 741.54 743.54)" "$folder/pnp_cells_kit.log"
expect "a bare kit device reads a slope of 70.29 mV ($kit_slope mV)" \
    "$([ $status -eq 0 ] && within "$kit_slope" 69.29 71.29)" "$folder/pnp_cells_kit.log"

# Each of two devices carries half the current, at a lower qb and with half
# the drops across RE and RB. The same hand solution at 0.5 uA and 5 uA gives
# 723.42 mV and 789.71 mV. At 1 uA the cell thus reads n UT ln 2 = 18.43 mV
# lower, 0.56 mV more as qb falls from 1.2494 to 1.2224 and 0.12 mV more across
# RE and RB, 19.11 mV in all. Its slope of 66.29 mV is 4.0 mV lower, since qb
# grows less. The bands are 0.5 mV either side.

run pnp_cells_double; status=$?
drop=$(difference "$kit_vbe" "$(figure vbe_1u_mv pnp_cells_double)")
change=$(difference "$(figure vbe_slope_mv pnp_cells_double)" "$kit_slope")
expect "two devices in parallel read 19.11 mV lower at 1 uA ($drop mV)" \
    "$([ $status -eq 0 ] && within "$drop" 18.61 19.61)" "$folder/pnp_cells_double.log"
expect "two devices in parallel read a slope 4.0 mV lower ($change mV)" \
    "$([ $status -eq 0 ] && within "$change" -4.5 -3.5)" "$folder/pnp_cells_double.log"

run pnp_cells_emitter_r; status=$?
rise=$(difference "$(figure vbe_1u_mv pnp_cells_emitter_r)" "$kit_vbe")
change=$(difference "$(figure vbe_slope_mv pnp_cells_emitter_r)" "$kit_slope")
expect "10 kohm in the emitter reads 1 uA x 10 kohm = 10 mV higher at 1 uA ($rise mV)" \
    "$([ $status -eq 0 ] && within "$rise" 9.9 10.1)" "$folder/pnp_cells_emitter_r.log"
expect "10 kohm in the emitter reads a slope 9 uA x 10 kohm = 90 mV higher ($change mV)" \
    "$([ $status -eq 0 ] && within "$change" 89 91)" "$folder/pnp_cells_emitter_r.log"

# Each guard of the deck, just inside and just outside. At 1 uA, where the
# guards bind, 78 and 70 Mohm from the emitter to ground leave 0.95 % and
# 1.06 % of the current astray, 1.58 and 1.55 Mohm from emitter to base leave
# the collector 50.5 % and 49.7 %, and 730 and 720 kohm from emitter to
# collector leave the base 0.53 % and 0.48 %.

for inside in "stray_low:0.95 % astray" "collector_high:a collector share of 50.5 %" \
              "base_high:a base share of 0.53 %"; do
    case=pnp_cells_${inside%%:*}
    run "$case"; status=$?
    vbe=$(figure vbe_1u_mv "$case")
    expect "${inside#*:} is measured ($vbe mV)" \
        "$([ $status -eq 0 ] && [ -n "$vbe" ] && echo yes || echo no)" "$folder/$case.log"
done

for outside in "stray_high:1.06 % astray" "collector_low:a collector share of 49.7 %" \
               "base_low:a base share of 0.48 %"; do
    case=pnp_cells_${outside%%:*}
    run "$case"; status=$?
    vbe=$(figure vbe_1u_mv "$case")
    expect "${outside#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$vbe" ] && echo yes || echo no)" "$folder/$case.log"
done

# Base and collector both sit at 0 V, so a swapped cell reads the same figures
# to the uV. It voids the run only by the collector's share of the current.

for void in "open:an open emitter" "floating_base:a floating base" \
            "floating_collector:a floating collector" "swapped:base and collector swapped" \
            "missing:a missing cell" "garbled:a garbled cell netlist"; do
    case=pnp_cells_${void%%:*}
    run "$case"; status=$?
    vbe=$(figure vbe_1u_mv "$case"); slope=$(figure vbe_slope_mv "$case")
    expect "${void#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$vbe" ] && [ -z "$slope" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
