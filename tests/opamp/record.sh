#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# record.sh                Checks of the second-source record writer
# ------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cases="$root/tests/cases/opamp_record"
sizes="$root/tests/cases/opamp_sizes_draft.toml"
failures=0

record() {
    "$root/study/opamp/record.sh" "$sizes" "$1" "$2" 40 "${3:-$cases/op.txt}" > "$scratch/record.toml" 2> "$scratch/error.txt"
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
    local what=$1 loop=$2 offset=$3 said=$4
    record "$loop" "$offset"; local status=$?
    expect "$what is refused" "$([ $status -ne 0 ] && grep -q -- "$said" "$scratch/error.txt" && echo yes || echo no)"
}

# ==== Good case ===============================================================
# The 0.9 V figures are the bare names, and the hash is that of the sizes.

record "$cases/loop.txt" "$cases/offset.txt"; status=$?
hash=$(sha256sum "$sizes" | cut -d ' ' -f 1)
expect "a good pair of runs is recorded" "$([ $status -eq 0 ] && echo yes || echo no)"
expect "the loop figures are those at 0.9 V" \
    "$(grep -q '^ugb_mhz    = 38.5904$' "$scratch/record.toml" && grep -q '^pm_deg     = 65.3416$' "$scratch/record.toml" && echo yes || echo no)"
expect "the offset figures and count are recorded" \
    "$(grep -q '^sigma_mv   = 1.3435$' "$scratch/record.toml" && grep -q '^samples    = 40$' "$scratch/record.toml" && echo yes || echo no)"
expect "the node voltages are those of the operating point" \
    "$(grep -q '^fa         = 1.501534e+00$' "$scratch/record.toml" && grep -q '^vbnc       = 9.870962e-01$' "$scratch/record.toml" && echo yes || echo no)"
expect "the sizes are named by their hash" "$(grep -q "^sizes_sha256 = \"$hash\"$" "$scratch/record.toml" && echo yes || echo no)"

# ==== Refusals ================================================================

grep -v '^pm_deg = ' "$cases/loop.txt" > "$scratch/no_margin.txt"
refused "a loop run without its phase margin" "$scratch/no_margin.txt" "$cases/offset.txt" "no single pm_deg"

sed 's/^ugb_mhz = 38.5904/ugb_mhz = 38.59.04/' "$cases/loop.txt" > "$scratch/garbled.txt"
refused "a garbled crossover" "$scratch/garbled.txt" "$cases/offset.txt" "not a number"

{ cat "$cases/loop.txt"; echo "idd_ua = 70.1"; } > "$scratch/twice.txt"
refused "a supply current given twice" "$scratch/twice.txt" "$cases/offset.txt" "no single idd_ua"

grep -v '^vos_sigma_mv' "$cases/offset.txt" > "$scratch/no_sigma.txt"
refused "an offset run without its sigma" "$cases/loop.txt" "$scratch/no_sigma.txt" "no single vos_sigma_mv"

: > "$scratch/empty.txt"
refused "an empty loop run" "$scratch/empty.txt" "$cases/offset.txt" "no loop figures"
refused "a missing offset run" "$cases/loop.txt" "$scratch/absent.txt" "no offset figures"

grep -v '^xamp.tail' "$cases/op.txt" > "$scratch/no_tail.txt"
record "$cases/loop.txt" "$cases/offset.txt" "$scratch/no_tail.txt"
expect "an operating point without the tail is refused" \
    "$([ $? -ne 0 ] && grep -q 'no single xamp.tail' "$scratch/error.txt" && echo yes || echo no)"

"$root/study/opamp/record.sh" "$scratch/absent.toml" "$cases/loop.txt" "$cases/offset.txt" 40 "$cases/op.txt" \
    > /dev/null 2> "$scratch/error.txt"
expect "a missing sizes file is refused" "$([ $? -ne 0 ] && grep -q 'no sizes file' "$scratch/error.txt" && echo yes || echo no)"

echo "record.sh: $failures failed"
exit $(( failures > 0 ))
