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

sources: bench/chips_source.inc bench/startup_source.inc bench/range_source.inc bench/overload_source.inc \
         bench/chips_steps.inc

bench/chips_source.inc bench/startup_source.inc bench/range_source.inc bench/overload_source.inc &: bench/chips_source.tcl
	$(TCLSH) bench/chips_source.tcl

bench/chips_steps.inc: bench/chips_steps.tcl
	$(TCLSH) bench/chips_steps.tcl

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

crossings: sources layout
	$(TCLSH) bench/crossings.tcl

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
