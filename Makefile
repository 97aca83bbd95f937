# ------------------------------------------------------------------------------
# Makefile                 Views, golden netlists and sign-off
# ------------------------------------------------------------------------------

SHELL := /bin/bash

export CARGO_TARGET_DIR := $(CURDIR)/target

TRILLAGE   := $(CARGO_TARGET_DIR)/release/trillage
CONFIGS    := signoff/primitives.toml
SWEEP      := tests/cases/sweep_cells.txt
SCHEMATICS := $(wildcard xschem/*.sch)
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all test bench-test binary views lef-views xschem rings signoff datasheet datasheet-update netlister-lvs sweep-views sweep pending clean

all: views xschem rings signoff datasheet netlister-lvs sweep pending

test:
	cargo test --release
	tests/binary/foreign_binary.sh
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
	tests/bench/pnp_bench.sh

# ==== Binary ==================================================================

# A binary runs only if it was built from this checkout's sources. The word
# echoed after its output keeps the last newline from being stripped, so that
# only one hash line from a binary that exits cleanly passes.
binary:
	cargo build --release --quiet
	@held=$$(tools/source-hash) || exit 1; \
	output=$$($(TRILLAGE) source-hash && echo end); \
	if [[ ! $$output =~ ^[0-9a-f]{64}$$'\n'end$$ ]]; then \
	    echo "refusing $(TRILLAGE): it printed no source hash" >&2; exit 1; \
	fi; \
	built=$${output%%$$'\n'end}; \
	if [ "$$built" != "$$held" ]; then \
	    echo "refusing $(TRILLAGE): built from sources $$built, the checkout holds $$held" >&2; exit 1; \
	fi; \
	echo "$(TRILLAGE): built from the checkout's sources $$built"

# ==== Views ===================================================================

views: binary
	$(TRILLAGE) build --out build

# The committed LEF views, which sign-off holds equal to the built ones
lef-views: views
	mkdir -p lef
	cp build/lef/*.lef lef/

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

# The catalogue states the rings of every cell, and each is proven closed.
rings: views
	cells=$$($(TRILLAGE) list --rings) && \
	    $(TRILLAGE) check rings $$(printf 'build/gds/%s.gds ' $$cells)

# ==== Sign-off ================================================================

signoff: views xschem
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The committed datasheet must be what the generator writes from this run.
datasheet: signoff
	mkdir -p build/doc
	$(TRILLAGE) datasheet --out build/doc/primitives_datasheet.rst
	diff -u doc/primitives_datasheet.rst build/doc/primitives_datasheet.rst

# After a change of figures, the run's copies and the datasheet to commit
datasheet-update: signoff
	cp build/signoff/primitives-xschem/spec/values.csv tests/cases/datasheet_values.csv
	cp build/signoff/primitives-xschem/report.json tests/cases/datasheet_report.json
	$(TRILLAGE) datasheet --out doc/primitives_datasheet.rst

netlister-lvs: views
	for config in $(CONFIGS); do signoff run $$config -D source=netlister --only lvs || exit 1; done

# ==== Generator sweep =========================================================

sweep-views: binary
	rm -rf build/sweep
	$(TRILLAGE) sweep $(SWEEP) --out build/sweep

sweep: sweep-views
	signoff run signoff/sweep.toml

pending:
	@echo "==== signoff/pending ===="
	@grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
