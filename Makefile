CONFIG := signoff/cadbas.toml
CORNER ?= tt
TCLSH ?= tclsh
MAGIC ?= magic
PYTHON_EXE ?= python3
RUN ?= build/signoff/cadbas
CHIPS_CORNER ?= tt
ERROR_RATE ?= doc/error_rate.txt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all sources layout picture test signoff crossings plots error-rate offsets clean

all: sources layout
	signoff sim $(CONFIG) chips --corner $(CORNER) --samples 0 | grep -E '^chips |chip_errors|idd_ua|margin_mv|kick_mv'

sources: bench/chips_source.inc bench/startup_source.inc bench/range_source.inc bench/overload_source.inc bench/brownout_source.inc

bench/chips_source.inc bench/startup_source.inc bench/range_source.inc bench/overload_source.inc bench/brownout_source.inc &: bench/chips_source.tcl
	$(TCLSH) bench/chips_source.tcl

# OTA LAYOUT
# Writes build/gds/cadbas_ota.gds, its extraction build/layout/cadbas_ota.spice and the input-well
# diode cell build/layout/cadbas_ota_wells.spice
# Magic exits 0 after a script error, so the outputs are removed first and checked after.
layout:
	mkdir -p build
	rm -f build/gds/cadbas_ota.gds build/layout/cadbas_ota.spice build/layout/cadbas_ota_wells.spice
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cadbas_ota.tcl </dev/null >build/magic_layout.log 2>&1 || { cat build/magic_layout.log; exit 1; }
	@test -s build/gds/cadbas_ota.gds && test -s build/layout/cadbas_ota.spice && test -s build/layout/cadbas_ota_wells.spice || { cat build/magic_layout.log; echo "layout/cadbas_ota.tcl failed" >&2; exit 1; }

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/cadbas_ota.gds doc/cadbas_ota_layout.png

test: sources
	$(TCLSH) tests/run.tcl

signoff: sources layout
	signoff run $(CONFIG)

# CROSSING RUNS
# Every bench runs at every crossing corner as its own target, so `make -j 2 crossings` runs two
# signoff sims at a time, each on one core. A run is written to BENCH-CROSSING.tmp, with what
# signoff printed in BENCH-CROSSING.log, and is moved to BENCH-CROSSING only when signoff has
# judged every row met or missed. signoff sim exits 1 both for a missed row and for a run that
# gave no figure, so its exit status alone cannot tell a finding from a failed run.
CROSSING_SHORT ?= op ota_ac pr_iv avg_sq slicer_dt psrr stb1 stb2 chan_ac
CROSSING_LONG ?= chips startup range_10mv range_50mv overload supply_step
CROSSING_BENCHES ?= $(CROSSING_SHORT) $(CROSSING_LONG)
CROSSINGS ?= ss_hot ff_low_supply ss_passives_low ff_passives_high
CROSSING_CONFIG := crossings/cadbas_crossings.toml
CROSSING_FOLDER := build/crossings
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(CROSSING_FOLDER)/$(bench)-$(crossing)))
CROSSING_INPUTS := $(CROSSING_CONFIG) $(wildcard signoff/*.toml spice/*.spice) layout/cadbas_ota.tcl \
                   $(filter-out bench/crossings_join.tcl,$(wildcard bench/*))

crossings: $(addsuffix /spec/table.md,$(CROSSING_RUNS))
	$(TCLSH) bench/crossings_join.tcl $(CROSSING_RUNS) >$(CROSSING_FOLDER)/crossings.rst
	mv $(CROSSING_FOLDER)/crossings.rst doc/crossings.rst

$(CROSSING_FOLDER)/%/spec/table.md: $(CROSSING_INPUTS) | sources layout
	@rm -rf $(CROSSING_FOLDER)/$* $(CROSSING_FOLDER)/$*.tmp
	@mkdir -p $(CROSSING_FOLDER)
	@echo "$*: signoff sim, printing into $(CROSSING_FOLDER)/$*.log"
	@run=$*; status=0; \
	signoff sim $(CROSSING_CONFIG) $${run%%-*} --corner $${run#*-} --samples 0 -j 1 --out $(CROSSING_FOLDER)/$*.tmp \
	    >$(CROSSING_FOLDER)/$*.log 2>&1 || status=$$?; \
	table=$(CROSSING_FOLDER)/$*.tmp/spec/table.md; \
	if [ $$status -gt 1 ] || [ ! -f $$table ] || ! awk 'NR > 2 && !/\| (met|missed)[^|]*\|$$/ {bad = 1} END {exit bad || NR < 3}' $$table; then \
	    tail -n 20 $(CROSSING_FOLDER)/$*.log; \
	    echo "$*: failed with signoff sim exit $$status, or a row neither met nor missed (see $(CROSSING_FOLDER)/$*.log)" >&2; \
	    exit 1; \
	fi
	@mv $(CROSSING_FOLDER)/$*.tmp $(CROSSING_FOLDER)/$*

# DATASHEET PLOTS
# Reads a finished run, so it does not depend on signoff.
plots:
	$(TCLSH) doc/plots.tcl --run $(RUN) --chips-corner $(CHIPS_CORNER) --error-rate $(ERROR_RATE) --out doc

clean:
	rm -rf build spec

# MODEL RECORDS TOO LONG FOR CI
# The error rate against input level on the parameters of one model run, by default that of
# `signoff run` at tt. About 10 minutes on two threads.
MODEL_RUN ?= build/signoff/cadbas/spec/model/tt
error-rate:
	$(TCLSH) model/error_rate.tcl --corner $(MODEL_RUN)/corner.svh --out doc/error_rate.txt

# The slicer offset distribution from 100 fixed-seed samples at tt, about 40 minutes of ngspice.
offsets: sources layout
	signoff sim $(CONFIG) slicer_os --corner tt --samples 100 --out build/offsets >build/offsets.log
	$(TCLSH) bench/offsets.tcl build/offsets/spec/slicer_os doc/slicer_offsets.txt 100

.PHONY: flow
flow:
	$(TCLSH) flow/flow.tcl
