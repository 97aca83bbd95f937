#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh                   One ngspice run of an amplifier deck
# ------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$1
netlist=$2
folder=$3
section=$4
shift 4
library="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"

case $deck in
    loop)   figures="dc_gain_db ugb_mhz pm_deg idd_ua ibias_ua" ;;
    offset) figures="vos_mv" ;;
    *)      echo "run.sh: no deck $deck in study/opamp" >&2; exit 1 ;;
esac

test -s "$library" || { echo "run.sh: no kit models at $library" >&2; exit 1; }
test -s "$netlist" || { echo "run.sh: no netlist at $netlist" >&2; exit 1; }
command -v ngspice > /dev/null || { echo "run.sh: no ngspice on the PATH" >&2; exit 1; }
rm -rf "$folder"
mkdir -p "$folder" || exit 1

# ==== Deck ====================================================================
# The kit's resistor reads the same at every temperature under ngspice, so
# the netlist's copy takes the project's corrected one. The lines given after
# the section, as a seed or an input level, go in front of the deck.

sed 's/sky130_fd_pr__res_xhigh_po_0p69/trillage_res_xhigh_po_0p69/g' "$netlist" > "$folder/opamp.spice" || exit 1
{
    echo "$deck deck of the amplifier at $section"
    printf '%s\n' "$@"
    echo ".lib $library $section"
    echo ".include $root/models/res_xhigh_po_tc.spice"
    echo ".include opamp.spice"
    cat "$root/study/opamp/$deck.sp"
} > "$folder/$deck.sp" || exit 1

# ==== Run =====================================================================
# ngspice exits 0 after most errors, so its log is read for them too.

log="$folder/$deck.log"
(cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1)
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

awk -v names="$figures" -f "$root/study/opamp/figures.awk" "$log" > "$folder/figures.txt" || exit 1
cat "$folder/figures.txt"
