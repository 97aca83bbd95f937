#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# foreign_binary.sh        Refusal of binaries built from other sources
# ------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cd "$root"
failures=0

# Variables given to an outer make would reach these ones through MAKEFLAGS.
unset MAKEFLAGS MFLAGS MAKELEVEL

expect() {
    local what=$1 verdict=$2 log=$3
    if [ "$verdict" = yes ]; then
        echo "pass  $what"
    else
        echo "FAIL  $what (log: $log)"
        tail -5 "$log"
        failures=$((failures + 1))
    fi
}

# make binary in a checkout, with its output kept in a log.
binary() {
    local log=$1 checkout=$2
    shift 2
    make --no-print-directory -C "$checkout" binary "$@" > "$log" 2>&1
}

refused() {
    local log=$1 status=$2 path=$3
    [ "$status" -ne 0 ] && grep -qF "refusing $path" "$log" && echo yes || echo no
}

# ==== The tree's own binary ===================================================

binary "$scratch/own.log" "$root"; status=$?
held=$(tools/source-hash)
expect "the tree's own binary passes ($held)" \
    "$([ $status -eq 0 ] && [ -n "$held" ] && grep -qF "sources $held" "$scratch/own.log" && echo yes || echo no)" \
    "$scratch/own.log"

# ==== A copy with the ring_gap fault ==========================================

copy=$scratch/copy
mkdir "$copy"
{ git ls-files -z | tar --null -T - -cf - | tar -C "$copy" -xf - &&
    patch -d "$copy" -p1 < tests/faults/ring_gap.patch; } > "$scratch/copy.log" 2>&1
status=$?
expect "the committed sources are copied and take the ring_gap patch" \
    "$([ $status -eq 0 ] && echo yes || echo no)" "$scratch/copy.log"

# The copy starts from the tree's dependencies. Every file of the trillage
# package is left out, so that the copy builds its crate from its own sources.
mkdir -p "$copy/target/release"
for part in build deps .fingerprint; do
    mkdir -p "$copy/target/release/$part"
    find "target/release/$part" -mindepth 1 -maxdepth 1 \
        ! -name 'trillage-*' ! -name 'libtrillage-*' -exec cp -a {} "$copy/target/release/$part/" \;
done

foreign=$copy/target/release/trillage
binary "$scratch/copy-own.log" "$copy"; status=$?
stranger=$("$foreign" source-hash 2>/dev/null)
expect "the copy builds its own binary, which it accepts ($stranger)" \
    "$([ $status -eq 0 ] && [ -n "$stranger" ] && [ "$stranger" != "$held" ] && echo yes || echo no)" \
    "$scratch/copy-own.log"

# ==== Binaries the tree refuses ===============================================

binary "$scratch/foreign.log" "$root" TRILLAGE="$foreign"; status=$?
expect "the tree refuses the copy's binary and names both hashes" \
    "$([ "$(refused "$scratch/foreign.log" $status "$foreign")" = yes ] &&
       grep -qF "built from sources $stranger, the checkout holds $held" "$scratch/foreign.log" &&
       echo yes || echo no)" "$scratch/foreign.log"

binary "$scratch/product.log" "$copy" TRILLAGE="$root/target/release/trillage"; status=$?
expect "the copy refuses the tree's binary" \
    "$(refused "$scratch/product.log" $status "$root/target/release/trillage")" "$scratch/product.log"

printf '#!/bin/sh\necho %s\nexit 1\n' "$held" > "$scratch/crashing"
printf '#!/bin/sh\necho %s\necho %s\n' "$held" "$held" > "$scratch/twice"
printf '#!/bin/sh\necho %s\n' "${held:0:40}garbled" > "$scratch/garbled"
chmod +x "$scratch/crashing" "$scratch/twice" "$scratch/garbled"

for case in "$scratch/missing:a missing binary" "/bin/true:a binary that prints nothing" \
            "$scratch/garbled:a garbled hash" "$scratch/twice:two hash lines" \
            "$scratch/crashing:the right hash from a binary that fails"; do
    path=${case%%:*}
    name=$(basename "$path")
    binary "$scratch/$name.log" "$root" TRILLAGE="$path"; status=$?
    expect "the tree refuses ${case#*:}" "$(refused "$scratch/$name.log" $status "$path")" "$scratch/$name.log"
done

exit $((failures > 0))
