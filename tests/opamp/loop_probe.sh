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
kit="${PDK_ROOT:-/opt/pdk}"
library="$kit/sky130A/libs.tech/combined/sky130.lib.spice"
headers="$scratch/headers"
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

loop() {
    "$root/study/opamp/run.sh" loop "$1" "$scratch/$2" "${3:-$headers}" ".param input_level=0.9" \
        > "$scratch/figures.txt" 2> "$scratch/error.txt"
}

# ==== Header ==================================================================
# The header of tests/cases/opamp_header stands in for signoff's, so the
# checks run without signoff. ngspice expands no variable in a .lib line,
# so the kit's folder is written into the scratch copy.

mkdir -p "$headers"
sed "s|^\.lib PDK_ROOT/|.lib $kit/|" "$root/tests/cases/opamp_header/header.spice" > "$headers/header.spice"
cp "$root/tests/cases/opamp_header/.spiceinit" "$headers/.spiceinit"
expect "the kit's library is at $library" "$([ -s "$library" ] && grep -q "^\.lib $library tt$" "$headers/header.spice" && echo yes || echo no)"

# ==== Single-pole stand-in ====================================================
# A loop gain of 1000 with its pole at 31.831 kHz crosses 0 dB at
# 31.831 kHz * sqrt(1000^2 - 1) = 31.831 MHz, with a margin of
# 180 - atan(sqrt(1000^2 - 1)) = 90.057 degrees.

loop "$case" loop; status=$?
expect "the probe deck runs on the stand-in" "$([ $status -eq 0 ] && echo yes || echo no)"
expect "signoff's .spiceinit is read" "$(grep -q 'Compatibility modes selected: hs a' "$scratch/loop/loop.log" && echo yes || echo no)"
expect "dc_gain_db of 60"       "$(within "$(figure dc_gain_db)" 59.99 60.01)"
expect "ugb_mhz of 31.831"      "$(within "$(figure ugb_mhz)" 31.77 31.89)"
expect "pm_deg of 90.057"       "$(within "$(figure pm_deg)" 90.0 90.1)"
expect "idd_ua of 110"          "$(within "$(figure idd_ua)" 109.99 110.01)"
expect "ibias_ua of 10"         "$(within "$(figure ibias_ua)" 9.999 10.001)"

sed 's/^gamp     VSS OUT INP INN  2m$/gamp     VSS OUT INN INP  2m/' "$case" > "$scratch/positive.spice"
loop "$scratch/positive.spice" positive; status=$?
expect "a loop of positive feedback is refused" \
    "$([ $status -ne 0 ] && grep -q 'a loop of negative feedback above 0 dB is needed' "$scratch/error.txt" && [ ! -s "$scratch/figures.txt" ] && echo yes || echo no)"

loop "$scratch/no_such.spice" missing; status=$?
expect "a missing netlist fails" \
    "$([ $status -ne 0 ] && grep -q "$scratch/no_such.spice is missing or empty" "$scratch/error.txt" && echo yes || echo no)"

mkdir -p "$scratch/no_vdd"
grep -v '^\.param vdd=' "$headers/header.spice" > "$scratch/no_vdd/header.spice"
cp "$headers/.spiceinit" "$scratch/no_vdd/.spiceinit"
loop "$case" no_vdd_run "$scratch/no_vdd"; status=$?
expect "a header without vdd fails" \
    "$([ $status -ne 0 ] && grep -q 'sets no single vdd' "$scratch/error.txt" && [ ! -s "$scratch/figures.txt" ] && echo yes || echo no)"

# ==== False point =============================================================
# The stand-in with its bias net VBN held at -1 V settles and gives a sound
# loop, so the run must be voided on its operating point alone.

loop "$root/tests/cases/opamp_false_point.spice" false_point; status=$?
expect "a false point is void" \
    "$([ $status -ne 0 ] && grep -q 'false_point/loop.sp is void' "$scratch/error.txt" && [ ! -s "$scratch/figures.txt" ] && echo yes || echo no)"
expect "the void point names its node" "$(grep -q 'node xamp.vbn at -1' "$scratch/error.txt" && echo yes || echo no)"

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

echo "loop_probe.sh: $failures failed"
exit $(( failures > 0 ))
