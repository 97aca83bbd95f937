#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# mirror_bench.sh          Stand-in cells through the mirror bench
# ------------------------------------------------------------------------------

bench_name=mirror
source "$(dirname "$0")/harness.sh"

# ==== Cases ===================================================================
# Bare fingers see equal terminal voltages on both sides, so their error is
# rounding in the solve alone, read as -3.9e-11 % or +3.1e-11 % as reltol and
# gmin change. The band of 1e-6 % leaves room for another ngspice build and
# still catches a real ratio error.

run mirror_cells_kit; status=$?
nmirror=$(figure nmirror_error_pct mirror_cells_kit); pmirror=$(figure pmirror_error_pct mirror_cells_kit)
expect "bare kit fingers give errors of 0 % ($nmirror, $pmirror)" \
    "$([ $status -eq 0 ] && [ "$(within "$nmirror" -1e-6 1e-6)" = yes ] && within "$pmirror" -1e-6 1e-6)" "$folder/mirror_cells_kit.log"

# The kit's width-dependent terms make 1 % more drawn width give +1.09 % on the
# 2 um NMOS fingers and +0.74 % on the 4 um PMOS fingers at tt.

run mirror_cells_wide; status=$?
nmirror=$(figure nmirror_error_pct mirror_cells_wide); pmirror=$(figure pmirror_error_pct mirror_cells_wide)
expect "output fingers 1 % wider raise both errors by about 1 % ($nmirror, $pmirror)" \
    "$([ $status -eq 0 ] && [ "$(within "$nmirror" 0.5 1.5)" = yes ] && within "$pmirror" 0.5 1.5)" "$folder/mirror_cells_wide.log"

run mirror_cells_short; status=$?
nmirror=$(figure nmirror_error_pct mirror_cells_short); pmirror=$(figure pmirror_error_pct mirror_cells_short)
expect "one output finger fewer gives -12.5 % and -25 % ($nmirror, $pmirror)" \
    "$([ $status -eq 0 ] && [ "$(within "$nmirror" -12.5001 -12.4999)" = yes ] && within "$pmirror" -25.0001 -24.9999)" "$folder/mirror_cells_short.log"

for void in "mirror_cells_open:an open output" "mirror_cells_missing:a missing cell" \
            "mirror_cells_garbled:a garbled cell netlist"; do
    case=${void%%:*}
    run "$case"; status=$?
    nmirror=$(figure nmirror_error_pct "$case")
    expect "${void#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$nmirror" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
