#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# arrays_bench.sh          Stand-in cells through the arrays bench
# ------------------------------------------------------------------------------

bench_name=arrays
source "$(dirname "$0")/harness.sh"

# ==== Cases ===================================================================
# Bare fingers are the same instance at the same terminal voltages, so their
# match is rounding in the solve alone, read as -1.4e-11 % and 0 at tt and at
# most 3.3e-11 % at the other corners. The band of 1e-6 % leaves room for
# another ngspice build and still catches a real mismatch.

run arrays_cells_kit; status=$?
nmos=$(figure nmos_match_pct arrays_cells_kit); pmos=$(figure pmos_match_pct arrays_cells_kit)
expect "bare kit fingers match to 0 % ($nmos, $pmos)" \
    "$([ $status -eq 0 ] && [ "$(within "$nmos" -1e-6 1e-6)" = yes ] && within "$pmos" -1e-6 1e-6)" "$folder/arrays_cells_kit.log"

# At tt, 1 % more drawn width gives 1.08 % more current on the NMOS fingers but
# only 0.30 % on the PMOS ones. The PMOS runs in weak inversion, where the
# kit's narrow-width term, 0.3 mV more |Vth| for 1 % more width, takes back
# most of the gain. The bands of 0.5 % to 1.5 % and 0.1 % to 0.6 % catch a
# swapped A and B or a figure that does not move.

run arrays_cells_wide_b; status=$?
nmos=$(figure nmos_match_pct arrays_cells_wide_b); pmos=$(figure pmos_match_pct arrays_cells_wide_b)
expect "B fingers 1 % wider give about -1.1 % and -0.3 % ($nmos, $pmos)" \
    "$([ $status -eq 0 ] && [ "$(within "$nmos" -1.5 -0.5)" = yes ] && within "$pmos" -0.6 -0.1)" "$folder/arrays_cells_wide_b.log"

run arrays_cells_wide_a; status=$?
nmos=$(figure nmos_match_pct arrays_cells_wide_a); pmos=$(figure pmos_match_pct arrays_cells_wide_a)
expect "A fingers 1 % wider give about +1.1 % and +0.3 % ($nmos, $pmos)" \
    "$([ $status -eq 0 ] && [ "$(within "$nmos" 0.5 1.5)" = yes ] && within "$pmos" 0.1 0.6)" "$folder/arrays_cells_wide_a.log"

for void in "arrays_cells_open:an open drain" "arrays_cells_missing:a missing cell" \
            "arrays_cells_garbled:a garbled cell netlist"; do
    case=${void%%:*}
    run "$case"; status=$?
    nmos=$(figure nmos_match_pct "$case"); pmos=$(figure pmos_match_pct "$case")
    expect "${void#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$nmos$pmos" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
