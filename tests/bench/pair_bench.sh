#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# pair_bench.sh            Stand-in cells through the pair bench
# ------------------------------------------------------------------------------

bench_name=pair
source "$(dirname "$0")/harness.sh"

# ==== Cases ===================================================================

run pair_cells_kit; status=$?
vos=$(figure vos_mv pair_cells_kit)
expect "bare kit fingers give an offset under 1 uV ($vos mV)" \
    "$([ $status -eq 0 ] && within "$vos" -1e-3 1e-3)" "$folder/pair_cells_kit.log"

run pair_cells_offset; status=$?
vos=$(figure vos_mv pair_cells_offset)
expect "0.5 mV in series with GA reads +0.5 mV ($vos mV)" \
    "$([ $status -eq 0 ] && within "$vos" 0.499 0.501)" "$folder/pair_cells_offset.log"

run pair_cells_swapped; status=$?
vos=$(figure vos_mv pair_cells_swapped)
expect "0.5 mV in series with GB reads -0.5 mV ($vos mV)" \
    "$([ $status -eq 0 ] && within "$vos" -0.501 -0.499)" "$folder/pair_cells_swapped.log"

for void in "pair_cells_beyond:an offset of 30 mV, outside the sweep," "pair_cells_open:an open drain" \
            "pair_cells_missing:a missing cell" "pair_cells_garbled:a garbled cell netlist"; do
    case=${void%%:*}
    run "$case"; status=$?
    vos=$(figure vos_mv "$case")
    expect "${void#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$vos" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
