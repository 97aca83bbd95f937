#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# rstring_bench.sh         Stand-in cells through the rstring bench
# ------------------------------------------------------------------------------

bench_name=rstring
source "$(dirname "$0")/harness.sh"

# ==== Cases ===================================================================
# The kit's segment loses 0.0526 % of its body resistance per volt that its
# upper end stands above the substrate. Over a string whose segment tops rise
# 0.225 V apiece, this bows tap k up by about 0.0117 % x k (8 - k) / 16, most
# at tap 4. The run reads +0.01179 % at tap 4 at tt, and the band of 0.010 %
# to 0.014 % catches a lost sign or a tap counted from the wrong end.

run rstring_cells_kit; status=$?
error=$(figure tap_error_pct rstring_cells_kit); tap=$(figure worst_tap rstring_cells_kit)
expect "bare kit segments read about +0.012 % at tap 4 ($error %, tap $tap)" \
    "$([ $status -eq 0 ] && [ "$(within "$tap" 4 4)" = yes ] && within "$error" 0.010 0.014)" "$folder/rstring_cells_kit.log"

# One ideal segment j of eight raised by a fraction d moves tap k by
# -k d / (8 (8 + d)) below it and by (8 - k) d / (8 (8 + d)) from it upwards.
# The worst tap is j when j is 4 or less and j - 1 otherwise, with opposite
# signs. The bands are 1e-4 % about the hand values.

run rstring_cells_segment2; status=$?
error=$(figure tap_error_pct rstring_cells_segment2); tap=$(figure worst_tap rstring_cells_segment2)
expect "second segment 10 % high reads +0.925926 % at tap 2 ($error %, tap $tap)" \
    "$([ $status -eq 0 ] && [ "$(within "$tap" 2 2)" = yes ] && within "$error" 0.925826 0.926026)" "$folder/rstring_cells_segment2.log"

run rstring_cells_segment6; status=$?
error=$(figure tap_error_pct rstring_cells_segment6); tap=$(figure worst_tap rstring_cells_segment6)
expect "sixth segment 10 % high reads -0.771605 % at tap 5 ($error %, tap $tap)" \
    "$([ $status -eq 0 ] && [ "$(within "$tap" 5 5)" = yes ] && within "$error" -0.771705 -0.771505)" "$folder/rstring_cells_segment6.log"

run rstring_cells_beyond; status=$?
error=$(figure tap_error_pct rstring_cells_beyond); tap=$(figure worst_tap rstring_cells_beyond)
expect "first segment 4.8 % high reads +0.521869 %, just past the limit ($error %, tap $tap)" \
    "$([ $status -eq 0 ] && [ "$(within "$tap" 1 1)" = yes ] && within "$error" 0.521769 0.521969)" "$folder/rstring_cells_beyond.log"

run rstring_cells_below; status=$?
error=$(figure tap_error_pct rstring_cells_below); tap=$(figure worst_tap rstring_cells_below)
expect "first segment 4.8 % low reads -0.528169 %, just past the limit ($error %, tap $tap)" \
    "$([ $status -eq 0 ] && [ "$(within "$tap" 1 1)" = yes ] && within "$error" -0.528269 -0.528069)" "$folder/rstring_cells_below.log"

run rstring_cells_edge; status=$?
error=$(figure tap_error_pct rstring_cells_edge); tap=$(figure worst_tap rstring_cells_edge)
expect "first segment 4.4 % high reads +0.478618 %, just inside the limit ($error %, tap $tap)" \
    "$([ $status -eq 0 ] && [ "$(within "$tap" 1 1)" = yes ] && within "$error" 0.478518 0.478718)" "$folder/rstring_cells_edge.log"

# The string must carry 1 uA. Ideal segments of 210 kohm carry 1.071 uA and
# read 0 %, and segments of 240 kohm carry 0.938 uA and void the run below.

run rstring_cells_weak; status=$?
error=$(figure tap_error_pct rstring_cells_weak)
expect "a string carrying 1.071 uA, just over the floor, reads 0 % ($error %)" \
    "$([ $status -eq 0 ] && within "$error" -1e-6 1e-6)" "$folder/rstring_cells_weak.log"

for void in "rstring_cells_faint:a string carrying 0.938 uA, just under the floor," \
            "rstring_cells_open:an open segment" "rstring_cells_floating:a tap that nothing touches" \
            "rstring_cells_missing:a missing cell" "rstring_cells_garbled:a garbled cell netlist"; do
    case=${void%%:*}
    run "$case"; status=$?
    error=$(figure tap_error_pct "$case")
    expect "${void#*:} voids the run" \
        "$([ $status -ne 0 ] && [ -z "$error" ] && echo yes || echo no)" "$folder/$case.log"
done

exit $((failures > 0))
