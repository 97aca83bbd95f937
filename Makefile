# ------------------------------------------------------------------------------
# Makefile                 Views, golden netlists and sign-off
# ------------------------------------------------------------------------------

SHELL := /bin/bash

export CARGO_TARGET_DIR := $(CURDIR)/target

CONFIGS    := signoff/primitives.toml
SCHEMATICS := $(wildcard xschem/*.sch)
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all test bench-test views xschem rings signoff netlister-lvs pending clean

all: views xschem rings signoff netlister-lvs pending

test:
	cargo test --release
	$(MAKE) bench-test
	$(MAKE) all

bench-test:
	tests/bench/unit_bench.sh
	tests/bench/mirror_bench.sh
	tests/bench/pair_bench.sh pair
	tests/bench/pair_bench.sh pair_dnw
	tests/bench/arrays_bench.sh
	tests/bench/rstring_bench.sh
	tests/bench/mim_bench.sh
	tests/bench/rtemp_bench.sh

# ==== Views ===================================================================

views:
	cargo run --release --quiet -- build --out build

# Runs that start in one second can cut a netlist short; the undo setting
# keeps them apart.
xschem: $(SCHEMATICS)
	mkdir -p build/xschem "$$HOME/.xschem"
	for schematic in $(SCHEMATICS); do \
	    xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	        --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
	        -o build/xschem $$schematic || exit 1; \
	    test -s build/xschem/$$(basename $$schematic .sch).spice || exit 1; \
	done

# ==== Own checks ==============================================================

# The catalogue names the cells whose guard rings are proven closed.
rings: views
	cells=$$(cargo run --release --quiet -- list --rings) && \
	    cargo run --release --quiet -- check rings $$(printf 'build/gds/%s.gds ' $$cells)

# ==== Sign-off ================================================================

signoff: views xschem
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

netlister-lvs: views
	for config in $(CONFIGS); do signoff run $$config -D source=netlister --only lvs || exit 1; done

pending:
	@echo "==== signoff/pending ===="
	@grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
