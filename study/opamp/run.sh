#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh                   One ngspice run of an amplifier study deck
# ------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$1
netlist=$2
folder=$3
headers=$4
shift 4

case $deck in
    loop)    figures="dc_gain_db ugb_mhz pm_deg idd_ua ibias_ua" ;;
    offset)  figures="vos_mv" ;;
    release) figures="ibias_ua startup_ua pullup_ua su_v ramp_fast_ua ramp_slow_ua" ;;
    *)       echo "run.sh: no deck $deck in study/opamp" >&2; exit 1 ;;
esac

for file in "$headers/header.spice" "$headers/.spiceinit" "$netlist"; do
    test -s "$file" || { echo "run.sh: $file is missing or empty" >&2; exit 1; }
done
command -v ngspice > /dev/null || { echo "run.sh: no ngspice on the PATH" >&2; exit 1; }
supply=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2; n++ } END { exit n != 1 }' "$headers/header.spice") \
    || { echo "run.sh: $headers/header.spice sets no single vdd" >&2; exit 1; }
headers=$(cd "$headers" && pwd)
rm -rf "$folder"
mkdir -p "$folder" || exit 1

# ==== Deck ====================================================================
# The header and the .spiceinit are those that signoff wrote for the corner
# or sample (make opamp-headers), so the studies run under signoff's settings.
# The kit's resistor reads the same at every temperature under ngspice, so
# the netlist's copy takes the project's corrected one. The lines given after
# the header folder, as an input level, go in front of the deck.

sed 's/sky130_fd_pr__res_xhigh_po_0p69/trillage_res_xhigh_po_0p69/g' "$netlist" > "$folder/opamp.spice" || exit 1
{
    echo "$deck deck of the amplifier under $(head -1 "$headers/header.spice" | sed 's/^\* *//')"
    sed 1d "$headers/header.spice"
    printf '%s\n' "$@"
    echo ".include $root/models/res_xhigh_po_tc.spice"
    echo ".include opamp.spice"
    cat "$root/study/opamp/$deck.sp"
} > "$folder/$deck.sp" || exit 1

# ==== Run =====================================================================
# ngspice exits 0 after most errors, so its log is read for them too.

log="$folder/$deck.log"
(cd "$folder" && SPICE_USERINIT_DIR="$headers" ngspice -b "$deck.sp" > "$deck.log" 2>&1)
status=$?
if [ $status -ne 0 ]; then
    echo "run.sh: ngspice exited with $status on $folder/$deck.sp" >&2
    tail -5 "$log" >&2
    exit 1
fi
if grep -i -m 5 -E '^ *error|aborted|iteration limit|singular matrix|no convergence' "$log" >&2; then
    echo "run.sh: ngspice reported the errors above in $log" >&2
    exit 1
fi

# ==== Operating point within the rails ========================================
# ngspice can settle on a false point with nodes at -1 V and 1e15 V and say
# nothing (finding R20), so a run whose point leaves the rails is void.

awk -v supply="$supply" -f "$root/study/opamp/rails.awk" "$folder/op.txt" || {
    echo "run.sh: the operating point of $folder/$deck.sp is void" >&2
    exit 1
}

awk -v names="$figures" -f "$root/study/opamp/figures.awk" "$log" > "$folder/figures.txt" || exit 1
cat "$folder/figures.txt"
