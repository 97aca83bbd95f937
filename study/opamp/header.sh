#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# header.sh                Keeps signoff's simulator header for the studies
# ------------------------------------------------------------------------------
# Run by signoff sim as the command of study/opamp/headers.toml, once for each
# corner or mismatch sample. It keeps the header and the .spiceinit of that
# run under build/opamp/headers, so that the second sources simulate under
# signoff's own settings (finding R26).

set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SPICE_USERINIT_DIR:?}"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$SPICE_USERINIT_DIR/.spiceinit"; do
    [ -s "$file" ] || { echo "Error: header.sh: $file is missing or empty" >&2; exit 1; }
done

# ==== Folder of the corner or sample ==========================================

run=$SIGNOFF_CORNER
[ -z "${SIGNOFF_SEED:-}" ] || run=${SIGNOFF_CORNER}_seed_$SIGNOFF_SEED
folder=build/opamp/headers/$run
rm -rf "$folder"
mkdir -p "$folder"
cp "$SIGNOFF_HEADER" "$folder/header.spice"
cp "$SPICE_USERINIT_DIR/.spiceinit" "$folder/.spiceinit"

# ==== Figure ==================================================================
# The netlist that signoff hands over must hold the amplifier, or the header
# was written for another circuit.

grep -c -i '^\.subckt opamp ' "$SIGNOFF_NETLIST" | sed 's/^/opamp_subcircuits = /'
