#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# record.sh                Second-source record of the amplifier sizing
# ------------------------------------------------------------------------------

set -uo pipefail
sizes=$1
loop=$2
offset=$3
samples=$4
nodes=$5

fail() { echo "record.sh: $*" >&2; exit 1; }
test -s "$sizes" || fail "no sizes file $sizes"
test -s "$loop" || fail "no loop figures $loop"
test -s "$offset" || fail "no offset figures $offset"
test -s "$nodes" || fail "no operating point $nodes"

# ==== Figures =================================================================
# Each name must appear once with a number. The loop's figures at 0.9 V are
# the ones printed without a level after the name.

figure() {
    local name=$1 file=$2 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" && NF == 3 { print $3; n++ } END { if (n != 1) exit 1 }' "$file") \
        || fail "$file holds no single $name"
    [[ $value =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] || fail "$name in $file is $value, not a number"
    echo "$value"
}

hash=$(sha256sum "$sizes" | cut -d ' ' -f 1) || fail "cannot hash $sizes"
dc_gain=$(figure dc_gain_db "$loop") || exit 1
ugb=$(figure ugb_mhz "$loop") || exit 1
margin=$(figure pm_deg "$loop") || exit 1
supply=$(figure idd_ua "$loop") || exit 1
bias=$(figure ibias_ua "$loop") || exit 1
sigma=$(figure vos_sigma_mv "$offset") || exit 1
mean=$(figure vos_mean_mv "$offset") || exit 1

# The loop run's operating point at 0.9 V names the amplifier's nets xamp.NET.
voltages=""
for net in fa x tail ma sa vbp vbn vbpc vbnc; do
    value=$(figure "xamp.$net" "$nodes") || exit 1
    voltages+=$(printf '%-10s = %s' "$net" "$value")$'\n'
done

# ==== Record ==================================================================

cat <<RECORD
# ------------------------------------------------------------------------------
# opamp_check.toml         Simulated second sources of the amplifier sizing
# ------------------------------------------------------------------------------
# Written by make opamp-check from the runs of make opamp-loop at 0.9 V and
# make opamp-offset, on the sizes file whose hash is given. Node voltages
# are in V.

sizes_sha256 = "$hash"

[loop]
dc_gain_db = $dc_gain
ugb_mhz    = $ugb
pm_deg     = $margin
idd_ua     = $supply
ibias_ua   = $bias

[offset]
samples    = $samples
sigma_mv   = $sigma
mean_mv    = $mean

[nodes]
${voltages%$'\n'}
RECORD
