CONFIG := signoff/cadbas.toml
CORNER ?= tt
TCLSH ?= tclsh
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all sources test signoff crossings clean

all: sources
	signoff sim $(CONFIG) chips --corner $(CORNER) | grep -E '^chips|chip_errors|idd_ua|margin_mv'

sources: bench/chips_source.inc bench/chips_steps.inc

bench/chips_source.inc: bench/chips_source.tcl
	$(TCLSH) bench/chips_source.tcl

bench/chips_steps.inc: bench/chips_steps.tcl
	$(TCLSH) bench/chips_steps.tcl

test: sources
	$(TCLSH) tests/run.tcl

signoff: sources
	signoff run $(CONFIG)

crossings: sources
	$(TCLSH) bench/crossings.tcl --jobs 2

clean:
	rm -rf build spec
