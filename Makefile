# ----------------------------------------------------------------------------
# Makefile   Birlo benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt
JOBS    ?= 2

.PHONY: conversion bench layout figures iip3 image-rejection plots test measure-tests signoff clean

# main job: conversion gain and power at one corner
conversion:
	$(SIGNOFF) sim signoff/birlo.toml conversion --corner $(CORNER)

# any bench at one corner, e.g. make bench BENCH=function CORNER=ss_cold
bench:
	$(SIGNOFF) sim signoff/birlo.toml $(BENCH) --corner $(CORNER)

# drawn core, into build/gds
layout:
	$(PYTHON) layout/core.py build/gds

# layout pictures for the documents, from the built GDS
figures: layout
	$(PYTHON) layout/figures.py build/gds doc/figures

# two-tone input IP3 at the three corners, into build/iip3
iip3:
	@for corner in tt ss_cold ff_hot; do \
		echo "== two_tone $$corner"; \
		$(SIGNOFF) sim signoff/birlo.toml two_tone --corner $$corner --samples 0 \
			--out build/iip3/$$corner || exit 1; \
	done

# quadrature pair in 32 mismatch samples at tt and ss_cold, into build/image_rejection
image-rejection: layout
	@for corner in tt ss_cold; do \
		echo "== quadrature $$corner"; \
		$(SIGNOFF) sim signoff/birlo.toml quadrature --corner $$corner --samples 32 -j $(JOBS) \
			--out build/image_rejection/$$corner || exit 1; \
	done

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
