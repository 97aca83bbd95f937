#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# pair_bench.sh            Stand-in cells through a pair bench
# ------------------------------------------------------------------------------
# The argument names the bench, pair or pair_dnw, and its cases are
# tests/cases/BENCH_cells_*.spice.

case ${1:-} in
    pair|pair_dnw) bench_name=$1 ;;
    *) echo "usage: $0 pair|pair_dnw" >&2; exit 2 ;;
esac
source "$(dirname "$0")/harness.sh"
cells=${bench_name}_cells

# ==== Cases ===================================================================

# Each reading case gives its name, the window of its figure and what it is.
# The weak cells leave just over 1 uA on one drain at zero input, the floor
# that the bench holds, and the faint cells below leave just under it.
for reading in "kit|-1e-3|1e-3|bare kit fingers give an offset under 1 uV" \
               "offset|0.499|0.501|0.5 mV in series with GA reads +0.5 mV" \
               "swapped|-0.501|-0.499|0.5 mV in series with GB reads -0.5 mV" \
               "edge|19.49|19.51|19.5 mV in series with GA, just inside the sweep, reads +19.5 mV" \
               "weak|9.99|10.01|an A drain just over 1 uA, with 10 mV in series with GA, reads +10 mV" \
               "weak_b|-10.01|-9.99|a B drain just over 1 uA, with 10 mV in series with GB, reads -10 mV"; do
    IFS='|' read -r name low high what <<< "$reading"
    case=${cells}_$name
    run "$case"; status=$?
    vos=$(figure vos_mv "$case")
    expect "$what ($vos mV)" "$([ $status -eq 0 ] && within "$vos" "$low" "$high")" "$folder/$case.log"
done

# A body held at 0 V instead of the tail reads zero, and a swapped side reads
# a positive offset; either falls outside the range.
if [ "$bench_name" = pair_dnw ]; then
    run ${cells}_body; status=$?
    vos=$(figure vos_mv ${cells}_body)
    expect "one B finger's body at 0 V reads about -5 mV ($vos mV)" \
        "$([ $status -eq 0 ] && within "$vos" -10 -2)" "$folder/${cells}_body.log"
fi

for void in "beyond:an offset of 20.5 mV, just outside the sweep," "far:an offset of 30 mV" \
            "faint:an A drain just under 1 uA" "faint_b:a B drain just under 1 uA" \
            "open:an open drain" "missing:a missing cell" \
            "garbled:a garbled cell netlist"; do
    case=${cells}_${void%%:*}
    run "$case"; status=$?
    vos=$(figure vos_mv "$case")
    expect "${void#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$vos" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
