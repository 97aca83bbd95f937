#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# pair_bench.sh            Stand-in cells through the pair bench
# ------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bench="$root/benches/pair.sp"
library="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
failures=0

# ==== One run of the bench ====================================================

run() {
    local case=$1
    {
        echo "pair bench on $case"
        echo ".lib $library tt"
        echo ".temp 27"
        echo ".param vdd=1.8"
        echo ".include $root/tests/cases/$case.spice"
        cat "$bench"
    } > "$folder/$case.sp"
    (cd "$folder" && ngspice -b "$case.sp" > "$case.log" 2>&1)
}

figure() {
    sed -n "s/^$1 = \([-0-9.e+]*\)$/\1/p" "$folder/$2.log" | tail -1
}

expect() {
    local what=$1 verdict=$2
    if [ "$verdict" = yes ]; then
        echo "pass  $what"
    else
        echo "FAIL  $what (log: $3)"
        cat "$3" | tail -5
        failures=$((failures + 1))
    fi
}

within() {
    awk -v x="$1" -v low="$2" -v high="$3" 'BEGIN { exit !(x != "" && x >= low && x <= high) }' && echo yes || echo no
}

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
