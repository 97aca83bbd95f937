#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# unit_bench.sh            Stand-in cells through the unit bench
# ------------------------------------------------------------------------------

bench_name=unit
source "$(dirname "$0")/harness.sh"

# ==== Cases ===================================================================

run unit_cells_kit; status=$?
nmos=$(figure nmos_ratio unit_cells_kit); pmos=$(figure pmos_ratio unit_cells_kit)
expect "bare kit fingers give ratios of 1 ($nmos, $pmos)" \
    "$([ $status -eq 0 ] && [ "$(within "$nmos" 0.9999 1.0001)" = yes ] && within "$pmos" 0.9999 1.0001)" "$folder/unit_cells_kit.log"

run unit_cells_degraded; status=$?
nmos=$(figure nmos_ratio unit_cells_degraded); pmos=$(figure pmos_ratio unit_cells_degraded)
expect "25 ohm of source wiring lowers both ratios ($nmos, $pmos)" \
    "$([ $status -eq 0 ] && [ "$(within "$nmos" 0.95 0.995)" = yes ] && within "$pmos" 0.95 0.99999)" "$folder/unit_cells_degraded.log"

run unit_cells_over_1na; status=$?
nmos=$(figure nmos_ratio unit_cells_over_1na)
expect "a cell drawing 1.125 nA is measured ($nmos)" \
    "$([ $status -eq 0 ] && within "$nmos" 1e-6 1e-4)" "$folder/unit_cells_over_1na.log"

for void in "unit_cells_under_1na:a cell drawing 0.9 nA" "unit_cells_missing:a missing cell" \
            "unit_cells_garbled:a garbled cell netlist"; do
    case=${void%%:*}
    run "$case"; status=$?
    nmos=$(figure nmos_ratio "$case")
    expect "${void#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$nmos" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
