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
hash=$(sha256sum "$sizes" | cut -d ' ' -f 1)
loop_tt="$cases/loop/tt/input_0.9"
loop_ss="$cases/loop/ss_cold_rchi/input_0.8"
release_tt="$cases/release/tt"
release_ss="$cases/release/ss_hot_rclo_seed_12"
failures=0

# Run in the scratch folder, where a folder may be named from its start
record() {
    (cd "$scratch" && "$root/study/opamp/record.sh" "$@") > "$scratch/record.toml" 2> "$scratch/error.txt"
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

# A refusal exits non-zero, says why and writes no record.
refused() {
    local what=$1 said=$2
    shift 2
    record "$@"; local status=$?
    expect "$what is refused" \
        "$([ $status -ne 0 ] && grep -q -F -- "$said" "$scratch/error.txt" && [ ! -s "$scratch/record.toml" ] && echo yes || echo no)"
}

# Copy of a case run under a scratch folder, for planting a fault in it
planted() {
    local from=$1 to=$2
    mkdir -p "$scratch/$to"
    cp "$from"/* "$scratch/$to/"
    echo "$scratch/$to"
}

# ==== Loop record =============================================================
# The runs come in the order given, each with its corner and input level
# read from its folder, and the figures and voltages as printed.

cat > "$scratch/loop.toml" <<RECORD
# ------------------------------------------------------------------------------
# opamp_check.toml         Simulated second sources of the amplifier sizing
# ------------------------------------------------------------------------------
# Written by make opamp-check from the runs of make opamp-loop and make
# opamp-offset, on the sizes file whose hash is given. Node voltages are in V.

sizes_sha256 = "$hash"

[offset]
samples    = 40
sigma_mv   = 1.3435
mean_mv    = 0.2500

[[run]]
corner     = "ss_cold_rchi"
input      = 0.8
dc_gain_db = 100.95
ugb_mhz    = 37.1
pm_deg     = 66.2
idd_ua     = 67.7
ibias_ua   = 9.8e-01

[run.nodes]
fa         = 1.4987000000e+00
x          = 8.9020000000e-01
tail       = 2.0870000000e-01
ma         = 6.5120000000e-01
sa         = 2.3410000000e-01
vbp        = 5.2230000000e-01
vbn        = 5.8010000000e-01
vbpc       = 4.1190000000e-01
vbnc       = 1.0120000000e+00

[[run]]
corner     = "tt"
input      = 0.9
dc_gain_db = 101.723
ugb_mhz    = 38.5904
pm_deg     = 65.3416
idd_ua     = 67.6901
ibias_ua   = 1.05151

[run.nodes]
fa         = 1.501534e+00
x          = 8.888314e-01
tail       = 3.061171e-01
ma         = 7.518167e-01
sa         = 2.609332e-01
vbp        = 5.545488e-01
vbn        = 5.224092e-01
vbpc       = 4.501814e-01
vbnc       = 9.870962e-01
RECORD

record loop "$sizes" "$cases/offset.txt" 40 "$loop_ss" "$loop_tt/"; status=$?
expect "two loop runs are recorded" "$([ $status -eq 0 ] && echo yes || echo no)"
expect "the loop record holds the expected lines" \
    "$(diff "$scratch/loop.toml" "$scratch/record.toml" > "$scratch/error.txt" && echo yes || echo no)"

# ==== Loop refusals ===========================================================

folder=$(planted "$loop_tt" no_margin/tt/input_0.9)
grep -v '^pm_deg = ' "$loop_tt/figures.txt" > "$folder/figures.txt"
refused "a loop run without its phase margin" "$folder/figures.txt holds no single pm_deg" \
    loop "$sizes" "$cases/offset.txt" 40 "$loop_ss" "$folder"

folder=$(planted "$loop_tt" garbled/tt/input_0.9)
sed 's/^ugb_mhz = 38.5904$/ugb_mhz = 38.59.04/' "$loop_tt/figures.txt" > "$folder/figures.txt"
refused "a garbled crossover" "ugb_mhz in $folder/figures.txt is 38.59.04, not a number" \
    loop "$sizes" "$cases/offset.txt" 40 "$folder"

folder=$(planted "$loop_tt" point/tt/input_0.9)
sed 's/^pm_deg = 65.3416$/pm_deg = .653416e+02/' "$loop_tt/figures.txt" > "$folder/figures.txt"
refused "a margin that TOML cannot read" "pm_deg in $folder/figures.txt is .653416e+02, not a number" \
    loop "$sizes" "$cases/offset.txt" 40 "$folder"

folder=$(planted "$loop_tt" twice/tt/input_0.9)
echo "idd_ua = 70.1" >> "$folder/figures.txt"
refused "a supply current given twice" "$folder/figures.txt holds no single idd_ua" \
    loop "$sizes" "$cases/offset.txt" 40 "$folder"

folder=$(planted "$loop_tt" no_tail/tt/input_0.9)
grep -v '^xamp.tail ' "$loop_tt/op.txt" > "$folder/op.txt"
refused "an operating point without the tail" "$folder/op.txt holds no single xamp.tail" \
    loop "$sizes" "$cases/offset.txt" 40 "$loop_tt" "$folder"

folder=$(planted "$loop_tt" no_point/tt/input_0.9)
rm "$folder/op.txt"
refused "a loop run without its operating point" "no operating point $folder/op.txt" \
    loop "$sizes" "$cases/offset.txt" 40 "$folder"

folder=$(planted "$loop_tt" no_figures/tt/input_0.9)
: > "$folder/figures.txt"
refused "a loop run with empty figures" "no figures file $folder/figures.txt" \
    loop "$sizes" "$cases/offset.txt" 40 "$folder"

folder=$(planted "$loop_tt" level/tt/level_0.9)
refused "a folder named by level_ for input_" "run folder $folder is not CORNER/input_LEVEL" \
    loop "$sizes" "$cases/offset.txt" 40 "$folder"

folder=$(planted "$loop_tt" comma/tt/input_0,9)
refused "an input level with a comma" "run folder $folder is not CORNER/input_LEVEL" \
    loop "$sizes" "$cases/offset.txt" 40 "$folder"

planted "$loop_tt" input_0.9 > /dev/null
refused "a loop folder without its corner" "run folder input_0.9 is not CORNER/input_LEVEL" \
    loop "$sizes" "$cases/offset.txt" 40 input_0.9

grep -v '^vos_sigma_mv' "$cases/offset.txt" > "$scratch/no_sigma.txt"
refused "an offset summary without its sigma" "$scratch/no_sigma.txt holds no single vos_sigma_mv" \
    loop "$sizes" "$scratch/no_sigma.txt" 40 "$loop_tt"

: > "$scratch/empty.txt"
refused "an empty offset summary" "no offset figures $scratch/empty.txt" \
    loop "$sizes" "$scratch/empty.txt" 40 "$loop_tt"
refused "a missing offset summary" "no offset figures $scratch/absent.txt" \
    loop "$sizes" "$scratch/absent.txt" 40 "$loop_tt"
refused "a sample count of forty" "the sample count is forty, not a count" \
    loop "$sizes" "$cases/offset.txt" forty "$loop_tt"

refused "a loop record of no run" "no run folder is given" loop "$sizes" "$cases/offset.txt" 40
refused "a loop record without sizes" "no sizes file $scratch/absent.toml" \
    loop "$scratch/absent.toml" "$cases/offset.txt" 40 "$loop_tt"

# ==== Release record ==========================================================
# A corner alone is seed 0, the run without mismatch.

cat > "$scratch/release.toml" <<RECORD
# ------------------------------------------------------------------------------
# opamp_release.toml       Simulated start-up and release of the bias
# ------------------------------------------------------------------------------
# Written by make opamp-release from the runs of study/opamp/release.sp, on
# the sizes file whose hash is given. Currents are in uA and su_v in V.

sizes_sha256 = "$hash"

[[run]]
corner       = "tt"
seed         = 0
ibias_ua     = 1.07366
startup_ua   = 0.00213
pullup_ua    = 2.41
su_v         = 0.0121
ramp_fast_ua = 1.07365
ramp_slow_ua = 1.07366

[[run]]
corner       = "ss_hot_rclo"
seed         = 12
ibias_ua     = 1.12
startup_ua   = 4.7e-03
pullup_ua    = 1.98
su_v         = 0.0308
ramp_fast_ua = 1.11998
ramp_slow_ua = 1.12
RECORD

record release "$sizes" "$release_tt" "$release_ss"; status=$?
expect "two release runs are recorded" "$([ $status -eq 0 ] && echo yes || echo no)"
expect "the release record holds the expected lines" \
    "$(diff "$scratch/release.toml" "$scratch/record.toml" > "$scratch/error.txt" && echo yes || echo no)"

folder=$(planted "$release_tt" padded/tt_seed_007)
record release "$sizes" "$folder"
expect "a seed of 007 is recorded as 7" \
    "$(grep -q '^corner       = "tt"$' "$scratch/record.toml" && grep -q '^seed         = 7$' "$scratch/record.toml" && echo yes || echo no)"

# ==== Release refusals ========================================================

folder=$(planted "$release_tt" no_release/tt)
grep -v '^su_v = ' "$release_tt/figures.txt" > "$folder/figures.txt"
refused "a release run without su_v" "$folder/figures.txt holds no single su_v" \
    release "$sizes" "$release_ss" "$folder"

folder=$(planted "$release_tt" garbled_ramp/tt)
sed 's/^ramp_slow_ua = .*/ramp_slow_ua = 1.O7366/' "$release_tt/figures.txt" > "$folder/figures.txt"
refused "a garbled slow ramp" "ramp_slow_ua in $folder/figures.txt is 1.O7366, not a number" \
    release "$sizes" "$folder"

folder=$(planted "$release_tt" twice_startup/tt)
echo "startup_ua = 0.5" >> "$folder/figures.txt"
refused "a start-up current given twice" "$folder/figures.txt holds no single startup_ua" \
    release "$sizes" "$folder"

folder=$(planted "$release_tt" missing_release/tt)
rm "$folder/figures.txt"
refused "a release run without figures" "no figures file $folder/figures.txt" \
    release "$sizes" "$folder"

folder=$(planted "$release_tt" tt-seed-12)
refused "a release folder of dashes" "run folder $folder is not CORNER or CORNER_seed_N" \
    release "$sizes" "$folder"

folder=$(planted "$release_tt" tt_seed_)
refused "a release folder with an empty seed" "run folder $folder is not CORNER or CORNER_seed_N" \
    release "$sizes" "$folder"

folder=$(planted "$release_tt" tt_seed_x)
refused "a release folder with a seed of letters" "run folder $folder is not CORNER or CORNER_seed_N" \
    release "$sizes" "$folder"

refused "a release record of no run" "no run folder is given" release "$sizes"
refused "a release record without sizes" "no sizes file $scratch/absent.toml" \
    release "$scratch/absent.toml" "$release_tt"

# ==== Modes ===================================================================

refused "a mode of check" 'no mode "check"; loop or release' check "$sizes" "$release_tt"
refused "no mode" 'no mode ""; loop or release'

echo "record.sh: $failures failed"
exit $(( failures > 0 ))
