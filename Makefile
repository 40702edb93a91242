# ----------------------------------------------------------------------------
# Makefile   Birlo benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: conversion bench layout figures test measure-tests signoff clean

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
