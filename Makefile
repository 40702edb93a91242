# ----------------------------------------------------------------------------
# Makefile   Birlo benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: conversion bench layout figures iip3 ports image-rejection crossings plots test \
        measure-tests signoff clean

# main job: conversion gain and power at one corner, one run
conversion: layout
	$(SIGNOFF) sim signoff/birlo.toml conversion_once --corner $(CORNER) --samples 0 \
		--out build/conversion/$(CORNER)

# any bench at one corner, e.g. make bench BENCH=function CORNER=ss_cold
bench: layout
	$(SIGNOFF) sim signoff/birlo.toml $(BENCH) --corner $(CORNER)

# drawn core, into build/gds
layout:
	$(PYTHON) layout/build.py build/gds

# layout pictures for the documents, from the built GDS
figures: layout
	$(PYTHON) layout/figures.py build/gds doc/figures

# one bench at the three corners with no mismatch: $(call three_corners,BENCH,FOLDER)
three_corners = for corner in tt ss_cold ff_hot; do \
		echo "== $(1) $$corner"; \
		$(SIGNOFF) sim signoff/birlo.toml $(1) --corner $$corner --samples 0 \
			--out build/$(2)/$$corner || exit 1; \
	done

# two-tone input IP3 at the three corners, into build/iip3
iip3: layout
	@$(call three_corners,two_tone,iip3)

# RF, LO and IF port figures at the three corners, into build/ports
ports: layout
	@$(call three_corners,ports,ports)

# quadrature pair in 32 mismatch samples at tt and ss_cold, into build/image_rejection
image-rejection: layout
	@status=0; for corner in tt ss_cold; do \
		echo "== quadrature $$corner"; \
		$(SIGNOFF) sim signoff/birlo.toml quadrature --corner $$corner --samples 32 -j $(JOBS) \
			--out build/image_rejection/$$corner || status=1; \
	done; exit $$status

# Crossings of the specification's ranges and mismatch away from typical,
# outside CI, into build/crossings. Each line of the list is one run: bench,
# corner, supplies and samples. The figures are read from each run's log.
CROSSING_CONFIG  := signoff/crossings/birlo_crossings.toml
CROSSING_BENCHES := conversion_once compression headroom bandwidth stability startup
CROSSING_CORNERS := ss_cold ss_cold_low ff_hot ff_hot_high

crossings: layout
	@mkdir -p build/crossings
	@{ for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		echo "$$bench $$corner 1.62,1.98 0"; done; done; \
	   for bench in conversion_once compression; do \
		echo "$$bench ss_cold 1.62 8"; echo "$$bench ff_hot 1.62 8"; done; \
	   echo "function_iq ss_cold 1.62 0"; echo "function_iq ss_cold_low 1.62 0"; } | \
	xargs -P $(JOBS) -L 1 sh -c 'run=build/crossings/$$0_$$1_$$2_$$3; \
		$(SIGNOFF) sim $(CROSSING_CONFIG) $$0 --corner $$1 --at vdd=$$2 --samples $$3 -j 1 \
			--out $$run > $$run.log 2>&1 || { echo "failed: $$0 $$1 $$2 $$3, see $$run.log"; exit 1; }'; \
	status=$$?; grep -h "^[a-z_]* [a-z_]* vdd=" build/crossings/*.log; exit $$status

# datasheet curves, from runs of their own in build/plots
plots: layout
	$(PYTHON) doc/plots.py --signoff $(SIGNOFF)

# measurement tests, then every sign-off configuration in full
test: measure-tests layout signoff

measure-tests:
	$(PYTHON) -m pytest -q measure

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
