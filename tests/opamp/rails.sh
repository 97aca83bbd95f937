#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# rails.sh                 Checks of the operating point's rail bounds
# ------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cases="$root/tests/cases/opamp_rails"
failures=0

rails() {
    awk -v supply="$1" -f "$root/study/opamp/rails.awk" "$2" > /dev/null 2> "$scratch/error.txt"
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

# Every phrase given after the file must be in the message.
refused() {
    local what=$1 supply=$2 file=$3 said
    shift 3
    rails "$supply" "$file"; local status=$?
    local verdict=yes
    [ $status -ne 0 ] || verdict=no
    for said in "$@"; do
        grep -q -F -- "$said" "$scratch/error.txt" || verdict=no
    done
    expect "$what is refused" "$verdict"
}

# ==== Points within the rails =================================================
# The branch currents of the good point are passed over, and the nodes
# 0.0001 V inside each bound of -0.1 V and 1.9 V pass.

rails 1.8 "$cases/good.txt"
expect "a good point passes" "$([ $? -eq 0 ] && echo yes || echo no)"

rails 1.8 "$cases/inside.txt"
expect "nodes at -0.0999 V and 1.8999 V pass" "$([ $? -eq 0 ] && echo yes || echo no)"

rails 1.8e+00 "$cases/good.txt"
expect "a supply in exponent form is read" "$([ $? -eq 0 ] && echo yes || echo no)"

# ==== Points outside the rails ================================================

refused "a node at -0.1001 V" 1.8 "$cases/below.txt" \
    "$cases/below.txt: node xamp.tail at -0.1001 V lies outside -0.10 to 1.90 V"
refused "a node at 1.9001 V" 1.8 "$cases/above.txt" \
    "$cases/above.txt: node xamp.fa at 1.9001 V lies outside -0.10 to 1.90 V"

refused "a false point of 1e15 V, then -1 V" 1.8 "$cases/false_point.txt" \
    "node xamp.fa at 1.0000000000e+15 V" "node xamp.tail at -1.0000000000e+00 V"
refused "a false point of -1 V, then 1e15 V" 1.8 "$cases/false_point_swapped.txt" \
    "node xamp.fa at -1.0000000000e+00 V" "node xamp.tail at 1.0000000000e+15 V"

# The good point's supply node of 1.8 V lies above a supply of 1.6 V.
refused "a point read against a lower supply" 1.6 "$cases/good.txt" "node vdd at 1.8000000000e+00 V lies outside -0.10 to 1.70 V"

# ==== Inputs that cannot be judged ============================================

refused "a garbled node" 1.8 "$cases/garbled.txt" \
    "$cases/garbled.txt:10: not a node's voltage: xamp.sa = 2.609332O000e-01"

: > "$scratch/empty.txt"
refused "an empty point" 1.8 "$scratch/empty.txt" "$scratch/empty.txt holds no node"

grep '#branch' "$cases/good.txt" > "$scratch/branches.txt"
refused "a point of branch currents alone" 1.8 "$scratch/branches.txt" "$scratch/branches.txt holds no node"

rails 1.8 "$scratch/absent.txt"
expect "a missing point fails" "$([ $? -ne 0 ] && echo yes || echo no)"

refused "a supply of 1.8V" 1.8V "$cases/good.txt" 'the supply is "1.8V", not a voltage'
refused "a supply of vdd" vdd "$cases/good.txt" 'the supply is "vdd", not a voltage'
refused "an empty supply" "" "$cases/good.txt" 'the supply is "", not a voltage'

echo "rails.sh: $failures failed"
exit $(( failures > 0 ))
