# ----------------------------------------------------------------------------
# Makefile   Birlo benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: conversion bench test measure-tests signoff clean

# main job: conversion gain and power at one corner
conversion:
	$(SIGNOFF) sim signoff/birlo.toml conversion --corner $(CORNER)

# any bench at one corner, e.g. make bench BENCH=function CORNER=ss_cold
bench:
	$(SIGNOFF) sim signoff/birlo.toml $(BENCH) --corner $(CORNER)

# measurement tests, then every sign-off configuration in full
test: measure-tests signoff

measure-tests:
	$(PYTHON) -m pytest -q measure

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
