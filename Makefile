# ------------------------------------------------------------------------------
# Makefile                 Views, golden netlists and sign-off
# ------------------------------------------------------------------------------

SHELL := /bin/bash

export CARGO_TARGET_DIR := $(CURDIR)/target

TRILLAGE     := $(CARGO_TARGET_DIR)/release/trillage
CONFIGS      := signoff/primitives.toml
SWEEP        := tests/cases/sweep_cells.txt
SWEEP_CONFIG := signoff/sweep_cells.toml
SCHEMATICS   := $(wildcard xschem/*.sch)
XSCHEMRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SPICE_LIB    := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
GMID         := build/gmid
GMID_RUNS    := $(foreach type,nfet pfet,$(foreach corner,tt ss ff sf fs,$(type)_$(corner)))
GMID_ROWS    := 23892
SIZES        := sizes/opamp.toml
OPAMP        := build/opamp
LEVELS       := 0.9 0.8 1.2
SEEDS        := $(shell seq 1 40)
CORNERS      := tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot \
                ss_cold_rchi ss_hot_rclo ff_cold_rchi ff_hot_rclo
CHECKED      := tt ss_cold_rchi ss_hot_rclo ff_cold_rchi ff_hot_rclo sf_cold sf_hot fs_cold fs_hot
LOOP_RUNS    := $(foreach corner,$(CHECKED),$(LEVELS:%=$(corner)/input_%))
RELEASE_RUNS := $(CORNERS) $(SEEDS:%=tt_seed_%)
JOBS         ?= 2

.PHONY: all test bench-test binary views lef-views xschem rings signoff datasheet datasheet-update netlister-lvs sweep-views sweep-config gmid gmid-answer gmid-op gmid-body gmid-excerpt opamp-headers opamp-loop opamp-offset opamp-release opamp-check opamp-sizing-update pending clean

all: views xschem sweep-views rings signoff datasheet netlister-lvs gmid-answer pending

# The sizing test reruns trillage size on the tables of make gmid.
test:
	$(MAKE) -j 2 gmid
	cargo test --release
	tests/binary/foreign_binary.sh
	tests/gmid/table_awk.sh
	tests/opamp/loop_probe.sh
	tests/opamp/record.sh
	tests/opamp/rails.sh
	tests/opamp/offset_awk.sh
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

# The committed LEF views, which sign-off holds equal to the built ones.
# The sweep's LEF views share build/lef and are not committed.
lef-views: views
	mkdir -p lef
	cells=$$($(TRILLAGE) list) && cp $$(printf 'build/lef/%s.lef ' $$cells) lef/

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

# The catalogue and the sweep state the rings of every cell and the devices
# that each guards, and each device is proven inside its own closed rings.
rings: views sweep-views
	cells=$$($(TRILLAGE) list --rings --sweep $(SWEEP)) && \
	    $(TRILLAGE) check rings --sweep $(SWEEP) $$(printf 'build/gds/%s.gds ' $$cells)

# ==== Sign-off ================================================================

signoff: views xschem sweep-views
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

netlister-lvs: views sweep-views
	for config in $(CONFIGS); do signoff run $$config -D source=netlister --only lvs || exit 1; done

# ==== Generator sweep =========================================================

# The sets are cells of the primitives' sign-off, with views beside the
# catalogue's. The copies of the sweep faults remake only these.
sweep-views: binary
	$(TRILLAGE) sweep $(SWEEP) --out build

# The sign-off's [[cell]] entries of the sets, to commit with the sweep file
sweep-config: binary
	$(TRILLAGE) sweep $(SWEEP) --config $(SWEEP_CONFIG)

pending:
	@echo "==== signoff/pending ===="
	@grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build

# ==== gm/ID tables ============================================================

# One ngspice run for each type and corner, in a folder of its own. The
# corners are the kit's. Its sf pairs a fast NMOS with a slow PMOS, at most
# points beyond ff and ss, and fs the reverse.
gmid: $(GMID_RUNS:%=$(GMID)/%.tsv)

$(GMID)/%.tsv: type   = $(firstword $(subst _, ,$*))
$(GMID)/%.tsv: corner = $(lastword $(subst _, ,$*))
$(GMID)/%.tsv: run    = $(GMID)/run_$*

# ngspice exits 0 after most errors in a control block, so its log is read too.
$(GMID)/%.tsv: study/gmid/nfet.sp study/gmid/pfet.sp study/gmid/table.awk
	@test -s $(SPICE_LIB) || { echo "no kit models at $(SPICE_LIB)" >&2; exit 1; }
	rm -rf $(run) $@
	mkdir -p $(run)
	{ echo "gm/ID sweep of $(type) at $(corner)"; \
	  echo ".lib $(SPICE_LIB) $(corner)"; \
	  cat study/gmid/$(type).sp; } > $(run)/gmid.sp
	cd $(run) && ngspice -b gmid.sp > gmid.log 2>&1 || { tail -5 gmid.log; exit 1; }
	if grep -i -m 5 '^error' $(run)/gmid.log; then exit 1; fi
	awk -v points=181 -v expected=$(GMID_ROWS) -f study/gmid/table.awk $(run)/gmid.txt > $@.part
	mv $@.part $@

# The sizer must answer from the tables just written.
gmid-answer: gmid binary
	$(TRILLAGE) gmid --type nfet --gm-id 15 --length 0.5 --current-ua 10
	$(TRILLAGE) gmid --type pfet --gm-id 12 --length 1 --current-ua 20 --at ss/125

# The body effect that the sizing's closed form is fitted to
gmid-body:
	mkdir -p $(GMID)/body
	{ echo "Threshold shift with the source above the body"; \
	  echo ".lib $(SPICE_LIB) tt"; \
	  cat study/gmid/body.sp; } > $(GMID)/body/body.sp
	cd $(GMID)/body && ngspice -b body.sp > body.log 2>&1 || { tail -5 body.log; exit 1; }
	awk -v supply=1.8 -f study/opamp/rails.awk $(GMID)/body/op.txt
	grep -E '^(nmos|pmos)_shift' $(GMID)/body/body.log

# The second source of one table entry, printed for doc/gmid.rst
gmid-op:
	mkdir -p $(GMID)/op_check
	{ echo "gm/ID table entry against an operating point"; \
	  echo ".lib $(SPICE_LIB) tt"; \
	  cat study/gmid/op_check.sp; } > $(GMID)/op_check/op_check.sp
	cd $(GMID)/op_check && ngspice -b op_check.sp > op_check.log 2>&1 || { tail -5 op_check.log; exit 1; }
	grep -E '^(nmos|pmos)_' $(GMID)/op_check/op_check.log

# The excerpt that the tests read, cut from the tables
gmid-excerpt: gmid
	mkdir -p tests/cases/gmid
	for type in nfet pfet; do \
	    awk 'NR == 1 { print "# ==== Excerpt of make gmid output at 27 C, W 1 um, VDS 0.9 V ===="; print; next } \
	         $$1 == 27 && $$2 == 1 && $$4 == 0.9 && ($$3 == 0.15 || $$3 == 0.5 || $$3 == 1)' \
	        $(GMID)/$${type}_tt.tsv > tests/cases/gmid/$${type}_tt.tsv || exit 1; \
	done

# ==== Amplifier second sources ===============================================

# signoff's own header and .spiceinit of every corner and of the typical
# corner's mismatch samples, kept for the studies (finding R26)
opamp-headers: binary
	rm -rf $(OPAMP)/headers
	$(TRILLAGE) netlist --sizes $(SIZES) --form simulation --out $(OPAMP)/headers/opamp.spice
	signoff sim study/opamp/headers.toml header --schematic > $(OPAMP)/headers.log 2>&1 || { cat $(OPAMP)/headers.log; exit 1; }
	signoff sim study/opamp/headers.toml header --schematic --corner tt --samples $(words $(SEEDS)) >> $(OPAMP)/headers.log 2>&1 \
	    || { cat $(OPAMP)/headers.log; exit 1; }
	for run in $(CORNERS) $(SEEDS:%=tt_seed_%); do \
	    test -s $(OPAMP)/headers/$$run/header.spice || { echo "signoff wrote no header for $$run" >&2; exit 1; }; \
	done

# The loop at the second sources' corners and every input level. Every run
# goes before a failed one fails the target.
opamp-loop: opamp-headers
	rm -rf $(OPAMP)/loop
	$(TRILLAGE) netlist --sizes $(SIZES) --form simulation --out $(OPAMP)/loop/opamp.spice
	$(MAKE) --no-print-directory -k $(LOOP_RUNS:%=$(OPAMP)/loop/%/figures.txt)

$(OPAMP)/loop/%/figures.txt:
	study/opamp/run.sh loop $(OPAMP)/loop/opamp.spice $(@D) $(OPAMP)/headers/$(firstword $(subst /, ,$*)) \
	    ".param input_level=$(patsubst input_%,%,$(lastword $(subst /, ,$*)))" > /dev/null

# The seed reaches the kit's AGAUSS only as .option seed in the deck, which
# signoff's header of each sample sets. Seed 1 runs twice so that every
# study proves its seed honoured.
opamp-offset: opamp-headers
	rm -rf $(OPAMP)/offset
	$(TRILLAGE) netlist --sizes $(SIZES) --form simulation --out $(OPAMP)/offset/opamp.spice
	$(MAKE) --no-print-directory $(SEEDS:%=$(OPAMP)/offset/seed_%/figures.txt) $(OPAMP)/offset/seed_1_again/figures.txt
	@first=$$(cat $(OPAMP)/offset/seed_1/figures.txt); \
	again=$$(cat $(OPAMP)/offset/seed_1_again/figures.txt); \
	second=$$(cat $(OPAMP)/offset/seed_2/figures.txt); \
	if [ "$$first" != "$$again" ]; then echo "the seed is not honoured, seed 1 gave $$first and then $$again" >&2; exit 1; fi; \
	if [ "$$first" = "$$second" ]; then echo "the seed is not honoured, seeds 1 and 2 both gave $$first" >&2; exit 1; fi; \
	echo "seed 1 twice: $$first, seed 2: $$second"
	awk -v samples=$(words $(SEEDS)) -f study/opamp/offset.awk $(SEEDS:%=$(OPAMP)/offset/seed_%/figures.txt) > $(OPAMP)/offset.txt
	cat $(OPAMP)/offset.txt

$(OPAMP)/offset/seed_%/figures.txt: seed = $(firstword $(subst _, ,$*))
$(OPAMP)/offset/seed_%/figures.txt:
	study/opamp/run.sh offset $(OPAMP)/offset/opamp.spice $(@D) $(OPAMP)/headers/tt_seed_$(seed) ".param input_level=0.9" > /dev/null

# The start-up and its release at every corner and mismatch sample
opamp-release: opamp-headers
	rm -rf $(OPAMP)/release
	$(TRILLAGE) netlist --sizes $(SIZES) --form simulation --out $(OPAMP)/release/opamp.spice
	$(MAKE) --no-print-directory -k $(RELEASE_RUNS:%=$(OPAMP)/release/%/figures.txt)
	study/opamp/record.sh release $(SIZES) $(RELEASE_RUNS:%=$(OPAMP)/release/%) > $(OPAMP)/opamp_release.toml
	mv $(OPAMP)/opamp_release.toml sizes/opamp_release.toml

$(OPAMP)/release/%/figures.txt:
	study/opamp/run.sh release $(OPAMP)/release/opamp.spice $(@D) $(OPAMP)/headers/$* > /dev/null

# The record of the loop and offset runs, which trillage size compares with
# its prediction
opamp-check: opamp-loop opamp-offset
	study/opamp/record.sh loop $(SIZES) $(OPAMP)/offset.txt $(words $(SEEDS)) $(LOOP_RUNS:%=$(OPAMP)/loop/%) \
	    > $(OPAMP)/opamp_check.toml
	mv $(OPAMP)/opamp_check.toml sizes/opamp_check.toml

# A new sizing: the sizes, their second sources, then the report with them
opamp-sizing-update: binary gmid
	$(TRILLAGE) size
	$(MAKE) --no-print-directory -j $(JOBS) opamp-check opamp-release
	$(TRILLAGE) size --second-source sizes/opamp_check.toml --release sizes/opamp_release.toml

