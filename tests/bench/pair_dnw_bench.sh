#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# pair_dnw_bench.sh        Stand-in cells through the pocket pair bench
# ------------------------------------------------------------------------------

bench_name=pair_dnw
source "$(dirname "$0")/harness.sh"

# ==== Cases ===================================================================

run pair_dnw_cells_kit; status=$?
vos=$(figure vos_mv pair_dnw_cells_kit)
expect "bare kit fingers give an offset under 1 uV ($vos mV)" \
    "$([ $status -eq 0 ] && within "$vos" -1e-3 1e-3)" "$folder/pair_dnw_cells_kit.log"

run pair_dnw_cells_offset; status=$?
vos=$(figure vos_mv pair_dnw_cells_offset)
expect "0.5 mV in series with GA reads +0.5 mV ($vos mV)" \
    "$([ $status -eq 0 ] && within "$vos" 0.499 0.501)" "$folder/pair_dnw_cells_offset.log"

run pair_dnw_cells_swapped; status=$?
vos=$(figure vos_mv pair_dnw_cells_swapped)
expect "0.5 mV in series with GB reads -0.5 mV ($vos mV)" \
    "$([ $status -eq 0 ] && within "$vos" -0.501 -0.499)" "$folder/pair_dnw_cells_swapped.log"

# A body held at 0 V instead of the tail reads zero, and a swapped side reads
# a positive offset; either falls outside the range.
run pair_dnw_cells_body; status=$?
vos=$(figure vos_mv pair_dnw_cells_body)
expect "one B finger's body at 0 V reads about -5 mV ($vos mV)" \
    "$([ $status -eq 0 ] && within "$vos" -10 -2)" "$folder/pair_dnw_cells_body.log"

for void in "pair_dnw_cells_beyond:an offset of 30 mV, outside the sweep," "pair_dnw_cells_open:an open drain" \
            "pair_dnw_cells_missing:a missing cell" "pair_dnw_cells_garbled:a garbled cell netlist"; do
    case=${void%%:*}
    run "$case"; status=$?
    vos=$(figure vos_mv "$case")
    expect "${void#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$vos" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
