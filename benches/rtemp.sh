#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# rtemp.sh                 Resistor string against the kit's coefficients
# ------------------------------------------------------------------------------
# ngspice drops the body coefficients of the kit's res_xhigh_po, so the string
# is read on a copy of the netlist in which the project's corrected resistor
# stands for the kit's. The figure compares the string at the corner's
# temperature with its 27 C value scaled by the kit's body coefficients. The
# heads and the wiring change less with temperature than the body, which moves
# the figure of bare segments by +0.1 % at 125 C and -0.25 % at -40 C. At 27 C
# both readings are the same point and the figure is zero.
#
# The same figure on the kit's own name is printed for the record. It reads as
# a resistor without a coefficient, +27 % at 125 C and -14 % at -40 C.
#
# Each of the two ngspice runs reads the string at the corner's temperature and
# again at 27 C, within one mismatch sample.

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
model=$root/models/res_xhigh_po_tc.spice

fail() {
    echo "Error: rtemp: $*" >&2
    exit 1
}

# ==== Inputs ==================================================================

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_TEMP:?}"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$model"; do
    [ -s "$file" ] || fail "$file is missing or empty"
done
header=$(realpath "$SIGNOFF_HEADER")
netlist=$(realpath "$SIGNOFF_NETLIST")
cd "$SIGNOFF_DIR"

# ==== Netlist with the corrected resistor =====================================
# Every size takes the project's name, but only the 0.69 um wrapper exists, so
# a string of another width stops the corrected run.

sed 's/sky130_fd_pr__res_xhigh_po/trillage_res_xhigh_po/gI' "$netlist" > cells_trillage.spice

# ==== One run on one netlist ==================================================
# BOT and B are held at 0 V and TOP at vdd. The sheet resistance is read from
# the models as loaded, since it moves with the corner and sets the body's tc1.

simulate() {
    local run=$1 cells=$2 model_line=$3
    cat > "$run.sp" <<EOF
* rtemp on $run
.include "$header"
$model_line
.include "$cells"
.csparam sheet_ohm = {sw_sky130_fd_pr__res_xhigh_po_rs}

vtop     top 0  {vdd}
xstring  top t1 t2 t3 t4 t5 t6 t7 0 0  rstring

.control
set num_threads=1
set numdgt=10

op
let string_ohm = -v(top) / i(vtop)
print string_ohm

option temp=27
op
let room_ohm = -v(top) / i(vtop)
print room_ohm
print sheet_ohm
.endc

.end
EOF
    ngspice -b "$run.sp" > "$run.log" 2>&1 || fail "ngspice exited with $? on $run, see $PWD/$run.log"
    if grep -Eiq '^\s*(error|fatal)\b|error:|aborted|timestep too small|no such (command|vector)|is not a valid|undefined parameter|unable to open|too (few|many) parameters|unknown subckt|could not find' "$run.log"; then
        fail "ngspice failed on $run, see $PWD/$run.log"
    fi
}

value() {
    sed -n "s/^$1 = \([-+0-9.eE]*\)$/\1/p" "$2.log" | tail -1
}

simulate corrected cells_trillage.spice ".include \"$model\""
simulate kit "$netlist" ""

# ==== Figures =================================================================
# Each run must report its two analyses at the corner's temperature and at
# 27 C, or the figure would compare the wrong points.

figures() {
    local run=$1 temps
    temps=$(sed -n 's/^Doing analysis at TEMP = \([-+0-9.eE]*\) .*/\1/p' "$run.log" | paste -sd ' ')
    awk -v run="$run" -v temps="$temps" -v corner="$SIGNOFF_TEMP" \
        -v string="$(value string_ohm "$run")" -v room="$(value room_ohm "$run")" -v sheet="$(value sheet_ohm "$run")" '
        function number(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
        function scale(t) { return 1 + tc1 * (t - 25) + tc2 * (t - 25) ^ 2 }
        BEGIN {
            if (split(temps, at, " ") != 2 || !number(at[1]) || !number(at[2]) || (at[1] - corner) ^ 2 > 1e-4 || (at[2] - 27) ^ 2 > 1e-4) {
                print "Error: rtemp: " run " ran at \"" temps "\" C, not at " corner " and 27 C" > "/dev/stderr"; exit 1
            }
            if (!number(string) || !number(room) || !number(sheet) || string <= 0 || room <= 0 || sheet <= 0) {
                print "Error: rtemp: " run " gave string " string ", room " room ", sheet " sheet > "/dev/stderr"; exit 1
            }
            tc1 = -1.47e-3 - 5e-7 * sheet
            tc2 = 2.7e-6
            printf "%.6f %.6f\n", (string / (room * scale(corner) / scale(27)) - 1) * 100, string / 1000
        }'
}

corrected=$(figures corrected)
kit=$(figures kit)
read -r error_pct string_kohm <<< "$corrected"
read -r kit_error_pct kit_string_kohm <<< "$kit"

echo "rtemp_error_pct = $error_pct"
echo "rtemp_kit_error_pct = $kit_error_pct"
echo "string_kohm = $string_kohm"
echo "kit_string_kohm = $kit_string_kohm"
