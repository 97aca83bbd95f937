#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# loop_probe.sh            Checks of the loop probe and its figure reader
# ------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
case="$root/tests/cases/opamp_single_pole.spice"
names="dc_gain_db ugb_mhz pm_deg idd_ua ibias_ua"
failures=0

expect() {
    if [ "$2" = yes ]; then
        echo "pass  $1"
    else
        echo "FAIL  $1"
        cat "$scratch/error.txt" 2> /dev/null
        failures=$((failures + 1))
    fi
}

within() {
    awk -v x="$1" -v low="$2" -v high="$3" 'BEGIN { exit !(x != "" && x >= low && x <= high) }' && echo yes || echo no
}

figure() {
    sed -n "s/^$1 = //p" "$scratch/figures.txt"
}

# ==== Single-pole stand-in ====================================================
# A loop gain of 1000 with its pole at 31.831 kHz crosses 0 dB at
# 31.831 kHz * sqrt(1000^2 - 1) = 31.831 MHz, with a margin of
# 180 - atan(sqrt(1000^2 - 1)) = 90.057 degrees.

"$root/study/opamp/run.sh" loop "$case" "$scratch/loop" tt ".param input_level=0.9" \
    > "$scratch/figures.txt" 2> "$scratch/error.txt"
status=$?
expect "the probe deck runs on the stand-in" "$([ $status -eq 0 ] && echo yes || echo no)"
expect "dc_gain_db of 60"       "$(within "$(figure dc_gain_db)" 59.99 60.01)"
expect "ugb_mhz of 31.831"      "$(within "$(figure ugb_mhz)" 31.77 31.89)"
expect "pm_deg of 90.057"       "$(within "$(figure pm_deg)" 90.0 90.1)"
expect "idd_ua of 110"          "$(within "$(figure idd_ua)" 109.99 110.01)"
expect "ibias_ua of 10"         "$(within "$(figure ibias_ua)" 9.999 10.001)"

sed 's/^gamp     VSS OUT INP INN  2m$/gamp     VSS OUT INN INP  2m/' "$case" > "$scratch/positive.spice"
"$root/study/opamp/run.sh" loop "$scratch/positive.spice" "$scratch/positive" tt ".param input_level=0.9" \
    > "$scratch/figures.txt" 2> "$scratch/error.txt"
status=$?
expect "a loop of positive feedback is refused" \
    "$([ $status -ne 0 ] && grep -q 'a loop of negative feedback above 0 dB is needed' "$scratch/error.txt" && [ ! -s "$scratch/figures.txt" ] && echo yes || echo no)"

"$root/study/opamp/run.sh" loop "$scratch/no_such.spice" "$scratch/missing" tt > /dev/null 2> "$scratch/error.txt"
status=$?
expect "a missing netlist fails" "$([ $status -ne 0 ] && grep -q 'no netlist' "$scratch/error.txt" && echo yes || echo no)"

# ==== Figure reader ===========================================================

log="$scratch/loop/loop.log"

read_figures() {
    awk -v names="$names" -f "$root/study/opamp/figures.awk" "$1" > "$scratch/figures.txt" 2> "$scratch/error.txt"
}

refused() {
    local what=$1 log=$2 said=$3
    read_figures "$log"; local status=$?
    expect "$what is refused" "$([ $status -ne 0 ] && grep -q "$said" "$scratch/error.txt" && echo yes || echo no)"
}

read_figures "$log"; status=$?
expect "the stand-in's log gives five figures" \
    "$([ $status -eq 0 ] && [ "$(wc -l < "$scratch/figures.txt")" = 5 ] && echo yes || echo no)"

grep -v '^pm_deg = ' "$log" > "$scratch/no_margin.log"
refused "a log without pm_deg" "$scratch/no_margin.log" "no figure pm_deg"

sed 's/^ugb_mhz = .*/ugb_mhz = nan/' "$log" > "$scratch/nan.log"
refused "a crossover of nan" "$scratch/nan.log" "figure ugb_mhz is nan, not a number"

sed 's/^idd_ua = .*/idd_ua = 1.1O0000e+02/' "$log" > "$scratch/garbled.log"
refused "a garbled supply current" "$scratch/garbled.log" "figure idd_ua is 1.1O0000e+02, not a number"

read_figures "$scratch/no_such.log"; status=$?
expect "a missing log fails" "$([ $status -ne 0 ] && echo yes || echo no)"

exit $((failures > 0))
