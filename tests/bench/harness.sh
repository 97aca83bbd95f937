# ------------------------------------------------------------------------------
# harness.sh               Plain-ngspice runs of a bench on stand-in cells
# ------------------------------------------------------------------------------
# Sourced by each bench test after it sets bench_name.

set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
bench="$root/benches/$bench_name.sp"
library="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
failures=0

# ==== One run of the bench ====================================================

run() {
    local case=$1
    {
        echo "$bench_name bench on $case"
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
