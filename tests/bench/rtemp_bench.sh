#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# rtemp_bench.sh           Stand-in strings through the rtemp command bench
# ------------------------------------------------------------------------------
# The bench is a signoff command rather than a deck, so run is replaced here
# and sets what signoff would: a header at tt and 125 C, the netlist, the run
# folder and the temperature.

bench_name=rtemp
source "$(dirname "$0")/harness.sh"

# Header of a hot typical corner
{
    echo ".lib $library tt"
    echo ".temp 125"
    echo ".param vdd=1.8"
} > "$folder/header.spice"

# ==== One run of the bench ====================================================

run() {
    local case=$1 netlist=$2 script=${3:-$root/benches/rtemp.sh}
    mkdir -p "$folder/$case"
    SIGNOFF_HEADER="$folder/header.spice" SIGNOFF_NETLIST="$netlist" SIGNOFF_DIR="$folder/$case" \
    SIGNOFF_CORNER=tt_hot SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=125 SIGNOFF_SEED= \
        bash -e -o pipefail "$script" > "$folder/$case.log" 2>&1
}

# ==== Cases ===================================================================
# Bare segments read +0.08 % at 125 C, as the heads carry a smaller coefficient
# than the body. The kit's own resistor is flat, which reads +27.3 % against
# the coefficient, 0.995 at 27 C over 0.780 at 125 C.

run rtemp_cells_kit "$root/tests/cases/rtemp_cells_kit.spice"; status=$?
error=$(figure rtemp_error_pct rtemp_cells_kit); kit=$(figure rtemp_kit_error_pct rtemp_cells_kit)
expect "bare kit segments hold the coefficient within 1 % ($error %, kit $kit %)" \
    "$([ $status -eq 0 ] && [ "$(within "$error" -1 1)" = yes ] && within "$kit" 25 30)" "$folder/rtemp_cells_kit.log"

# Plain resistors have no coefficient at all, so the corrected model never
# enters and the figure reads as the kit's does.

run rtemp_cells_flat "$root/tests/cases/rtemp_cells_flat.spice"; status=$?
error=$(figure rtemp_error_pct rtemp_cells_flat)
expect "a flat string reads outside 1 % ($error %)" \
    "$([ $status -eq 0 ] && [ -n "$error" ] && [ "$(within "$error" -1 1)" = no ] && echo yes || echo no)" "$folder/rtemp_cells_flat.log"

# Plain strings whose coefficient puts them 1.1 % above and below the kit's
# at 125 C fall just outside the row on either side.

for edge in "rtemp_cells_beyond:1.099:1.101:+1.1 %" "rtemp_cells_below:-1.101:-1.099:-1.1 %"; do
    IFS=: read -r case low high what <<< "$edge"
    run "$case" "$root/tests/cases/$case.spice"; status=$?
    error=$(figure rtemp_error_pct "$case")
    expect "a string $what off the coefficient reads just past the row ($error %)" \
        "$([ $status -eq 0 ] && within "$error" "$low" "$high")" "$folder/$case.log"
done

# ==== Void runs ===============================================================
# The missing model is staged in a copy of the bench that has no models folder
# beside it.

mkdir -p "$folder/copy/benches"
cp "$root/benches/rtemp.sh" "$folder/copy/benches/"

voids=("rtemp_model_missing:$root/tests/cases/rtemp_cells_kit.spice:$folder/copy/benches/rtemp.sh:a missing model file"
       "rtemp_cells_missing:$folder/none.spice::a missing netlist"
       "rtemp_cells_garbled:$root/tests/cases/rtemp_cells_garbled.spice::a garbled netlist"
       "rtemp_cells_open:$root/tests/cases/rtemp_cells_open.spice::an open string")
for void in "${voids[@]}"; do
    IFS=: read -r case netlist script what <<< "$void"
    run "$case" "$netlist" "$script"; status=$?
    error=$(figure rtemp_error_pct "$case"); kit=$(figure rtemp_kit_error_pct "$case")
    expect "$what voids the run" \
        "$([ $status -ne 0 ] && [ -z "$error$kit" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
