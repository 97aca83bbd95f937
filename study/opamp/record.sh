#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# record.sh                Second-source records of the amplifier sizing
# ------------------------------------------------------------------------------

set -uo pipefail
mode=${1-}
shift

fail() { echo "record.sh: $*" >&2; exit 1; }

case $mode in
    loop)    [ $# -ge 3 ] || fail "loop needs the sizes, the offset summary and the sample count" ;;
    release) [ $# -ge 1 ] || fail "release needs the sizes" ;;
    *)       fail "no mode \"$mode\"; loop or release" ;;
esac

sizes=$1
test -s "$sizes" || fail "no sizes file $sizes"
hash=$(sha256sum "$sizes" | cut -d ' ' -f 1) || fail "cannot hash $sizes"

# ==== Figures =================================================================
# Each name must appear once with a number. The number is copied as printed
# into the record, so it must also be one that TOML reads: no bare leading
# or trailing point, no leading zero.

figure() {
    local name=$1 file=$2 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" && NF == 3 { print $3; n++ } END { if (n != 1) exit 1 }' "$file") \
        || fail "$file holds no single $name"
    [[ $value =~ ^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$name in $file is $value, not a number"
    echo "$value"
}

# Name and value in the record's columns
line() {
    printf "%-$1s = %s\n" "$2" "$3"
}

# Letters and digits in words joined by underscores, as tt or ff_hot_rclo
corner_name="[A-Za-z0-9]+(_[A-Za-z0-9]+)*"

# ==== Loop runs ===============================================================
# Each folder is CORNER/input_LEVEL, as make opamp-loop writes them. The
# amplifier's nets in the operating point are named xamp.NET.

loop_run() {
    local folder=${1%/} corner level name value
    [[ $folder =~ (^|/)($corner_name)/input_((0|[1-9][0-9]*)(\.[0-9]+)?)$ ]] \
        || fail "run folder $folder is not CORNER/input_LEVEL"
    corner=${BASH_REMATCH[2]}
    level=${BASH_REMATCH[4]}
    test -s "$folder/figures.txt" || fail "no figures file $folder/figures.txt"
    test -s "$folder/op.txt" || fail "no operating point $folder/op.txt"

    echo
    echo "[[run]]"
    line 10 corner "\"$corner\""
    line 10 input "$level"
    for name in dc_gain_db ugb_mhz pm_deg idd_ua ibias_ua; do
        value=$(figure "$name" "$folder/figures.txt") || exit 1
        line 10 "$name" "$value"
    done

    echo
    echo "[run.nodes]"
    for name in fa x tail ma sa vbp vbn vbpc vbnc; do
        value=$(figure "xamp.$name" "$folder/op.txt") || exit 1
        line 10 "$name" "$value"
    done
}

loop_record() {
    local offset=$1 samples=$2 sigma mean runs folder
    shift 2
    [ $# -ge 1 ] || fail "no run folder is given"
    test -s "$offset" || fail "no offset figures $offset"
    [[ $samples =~ ^[1-9][0-9]*$ ]] || fail "the sample count is $samples, not a count"
    sigma=$(figure vos_sigma_mv "$offset") || exit 1
    mean=$(figure vos_mean_mv "$offset") || exit 1
    runs=""
    for folder in "$@"; do
        runs+=$(loop_run "$folder") || exit 1
        runs+=$'\n'
    done

    cat <<RECORD
# ------------------------------------------------------------------------------
# opamp_check.toml         Simulated second sources of the amplifier sizing
# ------------------------------------------------------------------------------
# Written by make opamp-check from the runs of make opamp-loop and make
# opamp-offset, on the sizes file whose hash is given. Node voltages are in V.

sizes_sha256 = "$hash"

[offset]
$(line 10 samples "$samples")
$(line 10 sigma_mv "$sigma")
$(line 10 mean_mv "$mean")
${runs%$'\n'}
RECORD
}

# ==== Release runs ============================================================
# Each folder is CORNER or CORNER_seed_N, as make opamp-release writes them.
# A corner without a seed is seed 0, the run without mismatch. Zeros in
# front of a seed are dropped, as TOML reads no leading zero.

release_run() {
    local folder=${1%/} corner seed=0 name value
    [[ $folder =~ (^|/)($corner_name)$ ]] || fail "run folder $folder is not CORNER or CORNER_seed_N"
    corner=${BASH_REMATCH[2]}
    if [[ $corner =~ ^($corner_name)_seed_0*([1-9][0-9]*|0)$ ]]; then
        corner=${BASH_REMATCH[1]}
        seed=${BASH_REMATCH[3]}
    fi
    [[ ! $corner =~ (^|_)seed(_|$) ]] || fail "run folder $folder is not CORNER or CORNER_seed_N"
    test -s "$folder/figures.txt" || fail "no figures file $folder/figures.txt"

    echo
    echo "[[run]]"
    line 12 corner "\"$corner\""
    line 12 seed "$seed"
    for name in ibias_ua startup_ua pullup_ua su_v ramp_fast_ua ramp_slow_ua; do
        value=$(figure "$name" "$folder/figures.txt") || exit 1
        line 12 "$name" "$value"
    done
}

release_record() {
    local runs="" folder
    [ $# -ge 1 ] || fail "no run folder is given"
    for folder in "$@"; do
        runs+=$(release_run "$folder") || exit 1
        runs+=$'\n'
    done

    cat <<RECORD
# ------------------------------------------------------------------------------
# opamp_release.toml       Simulated start-up and release of the bias
# ------------------------------------------------------------------------------
# Written by make opamp-release from the runs of study/opamp/release.sp, on
# the sizes file whose hash is given. Currents are in uA and su_v in V.

sizes_sha256 = "$hash"
${runs%$'\n'}
RECORD
}

# ==== Record ==================================================================

shift
case $mode in
    loop)    loop_record "$@" ;;
    release) release_record "$@" ;;
esac
