#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# offset_awk.sh            Checks of the Monte Carlo offset summary
# ------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

# One run's figures in a folder named after its seed
sample() {
    mkdir -p "$scratch/$1"
    echo "$2" > "$scratch/$1/figures.txt"
}

summary() {
    local samples=$1
    shift
    awk -v samples="$samples" -f "$root/study/opamp/offset.awk" "$@" > "$scratch/summary.txt" 2> "$scratch/error.txt"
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
    local what=$1 said=$2
    shift 2
    summary "$@"; local status=$?
    expect "$what is refused" "$([ $status -ne 0 ] && grep -q -- "$said" "$scratch/error.txt" && echo yes || echo no)"
}

# ==== Good case ===============================================================
# Offsets of 1, 2 and 3 mV have a mean of 2 mV and a sample sigma of 1 mV.

sample seed_01 "vos_mv = 1"
sample seed_02 "vos_mv = 2"
sample seed_03 "vos_mv = 3.0e+00"
good=("$scratch"/seed_0{1,2,3}/figures.txt)

summary 3 "${good[@]}"; status=$?
expect "three samples are summed" "$([ $status -eq 0 ] && echo yes || echo no)"
expect "the mean is 2 mV" "$(grep -q '^vos_mean_mv = 2.0000$' "$scratch/summary.txt" && echo yes || echo no)"
expect "the sigma is 1 mV" "$(grep -q '^vos_sigma_mv = 1.0000$' "$scratch/summary.txt" && echo yes || echo no)"
expect "each sample is named by its seed" "$(grep -q '^seed_02   vos_mv = 2.0000$' "$scratch/summary.txt" && echo yes || echo no)"

# ==== Refusals ================================================================

refused "a count one short" "3 offsets in 3 files, not 4" 4 "${good[@]}"
refused "a count one over" "3 offsets in 3 files, not 2" 2 "${good[@]}"

sample seed_04 "vos_mv = 1.2.3"
refused "a garbled offset" "vos_mv is 1.2.3, not a number" 4 "${good[@]}" "$scratch/seed_04/figures.txt"

sample seed_05 "vos = 1"
refused "a run without its offset" "3 offsets in 4 files, not 4" 4 "${good[@]}" "$scratch/seed_05/figures.txt"

summary 4 "${good[@]}" "$scratch/seed_06/figures.txt"
expect "a missing run fails" "$([ $? -ne 0 ] && echo yes || echo no)"

echo "offset_awk.sh: $failures failed"
exit $(( failures > 0 ))
