#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# table_awk.sh             Checks of the gm/ID table writer
# ------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
good="$root/tests/cases/gmid_wrdata_good.txt"
failures=0

# The good case holds two curves of three points, six rows in all.
table() {
    awk -v points=3 -v expected="${2:-6}" -f "$root/study/gmid/table.awk" "$1" > "$scratch/table.tsv" 2> "$scratch/error.txt"
}

expect() {
    if [ "$2" = yes ]; then
        echo "pass  $1"
    else
        echo "FAIL  $1"
        cat "$scratch/error.txt"
        failures=$((failures + 1))
    fi
}

refused() {
    local what=$1 case=$2 said=$3 expected=${4:-6}
    table "$case" "$expected"; local status=$?
    expect "$what is refused" "$([ $status -ne 0 ] && grep -q "$said" "$scratch/error.txt" && echo yes || echo no)"
}

# ==== Cases ===================================================================

table "$good"; status=$?
expect "two curves of three points give a header and six rows" \
    "$([ $status -eq 0 ] && [ "$(grep -c '^# temp_c' "$scratch/table.tsv")" = 1 ] && [ "$(grep -vc '^#' "$scratch/table.tsv")" = 6 ] && echo yes || echo no)"
expect "the scale column is dropped" \
    "$([ "$(awk '!/^#/ { print NF; exit }' "$scratch/table.tsv")" = 12 ] && echo yes || echo no)"

refused "a table one row short of its count" "$good" "6 rows, not 7" 7
refused "a table one row over its count" "$good" "6 rows, not 5" 5

sed '3s/1.00000000e-02  1.40000000e-12/1.00000000e-02  1.4O000000e-12/' "$good" > "$scratch/garbled.txt"
refused "a garbled number" "$scratch/garbled.txt" "line 3 holds 1.4O000000e-12"

sed '4s/^ 2.00000000e-02  2.70000000e+01  1.00000000e+00  5.00000000e-01  9.00000000e-01  2.00000000e-02/ 2.00000000e-02  2.70000000e+01  1.00000000e+00  5.00000000e-01  9.00000000e-01  1.00000000e-02/' "$good" > "$scratch/order.txt"
refused "a VGS that does not rise" "$scratch/order.txt" "line 4 does not raise VGS"

sed '6s/^ 0.00000000e+00  2.70000000e+01  1.00000000e+00  1.00000000e+00  9.00000000e-01  0.00000000e+00/ 0.00000000e+00  2.70000000e+01  1.00000000e+00  1.00000000e+00  9.00000000e-01  5.00000000e-03/' "$good" > "$scratch/start.txt"
refused "a curve that starts above VGS = 0" "$scratch/start.txt" "line 6 starts a group at VGS"

sed '2s/  3.00000000e-16$//' "$good" > "$scratch/short.txt"
refused "a line of eleven columns" "$scratch/short.txt" "line 2 has 11 columns, not 12"

sed '5s/vth_v/vth/' "$good" > "$scratch/names.txt"
refused "a second header with other names" "$scratch/names.txt" "line 5 names other columns"

sed '1d' "$good" > "$scratch/headless.txt"
refused "a table without names" "$scratch/headless.txt" "line 1 comes before the names"

: > "$scratch/empty.txt"
refused "an empty table" "$scratch/empty.txt" "0 rows, not 6"

table "$scratch/no_such_file.txt"; status=$?
expect "a missing file fails" "$([ $status -ne 0 ] && echo yes || echo no)"

exit $((failures > 0))
