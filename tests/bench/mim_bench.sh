#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# mim_bench.sh             Stand-in cells through the mim bench
# ------------------------------------------------------------------------------

bench_name=mim
source "$(dirname "$0")/harness.sh"

# ==== Cases ===================================================================
# Equal units give a ratio of exactly one, read as 0 at tt. The band of
# 1e-6 % leaves room for another ngspice build and still catches a real
# ratio error. The kit's unit at tt is 2 fF/um2 x (4 + 0.15 um)^2 = 34.445 fF.

run mim_cells_ideal; status=$?
error=$(figure ratio_error_pct mim_cells_ideal); c1=$(figure c1_ff mim_cells_ideal)
expect "ideal 34.4 fF units read 0 % and 34.4 fF ($error %, $c1 fF)" \
    "$([ $status -eq 0 ] && [ "$(within "$c1" 34.399 34.401)" = yes ] && within "$error" -1e-6 1e-6)" "$folder/mim_cells_ideal.log"

run mim_cells_kit; status=$?
error=$(figure ratio_error_pct mim_cells_kit); c1=$(figure c1_ff mim_cells_kit)
expect "bare kit units read 0 % and 34.445 fF ($error %, $c1 fF)" \
    "$([ $status -eq 0 ] && [ "$(within "$c1" 34.44 34.45)" = yes ] && within "$error" -1e-6 1e-6)" "$folder/mim_cells_kit.log"

# G8 units of 34.4 fF x 1.0052 and x 0.9948 read +0.52 % and -0.52 % exactly.

run mim_cells_beyond; status=$?
error=$(figure ratio_error_pct mim_cells_beyond)
expect "G8 units 0.52 % large read +0.52 %, just past the limit ($error %)" \
    "$([ $status -eq 0 ] && within "$error" 0.5199 0.5201)" "$folder/mim_cells_beyond.log"

run mim_cells_below; status=$?
error=$(figure ratio_error_pct mim_cells_below)
expect "G8 units 0.52 % small read -0.52 %, just past the limit ($error %)" \
    "$([ $status -eq 0 ] && within "$error" -0.5201 -0.5199)" "$folder/mim_cells_below.log"

# Counted at G1, the 20 fF to B would read 54.445 fF and -36.7 %.

run mim_cells_substrate; status=$?
error=$(figure ratio_error_pct mim_cells_substrate); c1=$(figure c1_ff mim_cells_substrate)
expect "20 fF from G1 to B leaves 0 % and 34.445 fF ($error %, $c1 fF)" \
    "$([ $status -eq 0 ] && [ "$(within "$c1" 34.44 34.45)" = yes ] && within "$error" -1e-6 1e-6)" "$folder/mim_cells_substrate.log"

# The G1 unit must exceed 10 fF and G8 must lie within half a unit of eight.
# Ideal units of 10.5 fF read 0 %, and units of 9.5 fF and a ninth G8 unit
# void the run below.

run mim_cells_small; status=$?
error=$(figure ratio_error_pct mim_cells_small); c1=$(figure c1_ff mim_cells_small)
expect "units of 10.5 fF, just over the floor, read 0 % and 10.5 fF ($error %, $c1 fF)" \
    "$([ $status -eq 0 ] && [ "$(within "$c1" 10.499 10.501)" = yes ] && within "$error" -1e-6 1e-6)" "$folder/mim_cells_small.log"

for void in "mim_cells_faint:units of 9.5 fF, just under the floor," "mim_cells_extra:a ninth G8 unit" \
            "mim_cells_open:an open G1 plate" "mim_cells_short:a G8 unit left out" \
            "mim_cells_missing:a missing cell" "mim_cells_garbled:a garbled cell netlist"; do
    case=${void%%:*}
    run "$case"; status=$?
    error=$(figure ratio_error_pct "$case")
    expect "${void#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$error" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
