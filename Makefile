# ==============================================================================
# Makefile : builds, tests and signs off the JINSA macro
# ==============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILT    := build/generated

.PHONY: all netlists stimulus generated layout test signoff check crossings offset account plots clean

all: check

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------

netlists:
	$(PYTHON) -m jinsa.array spice/jinsa_array.spice

stimulus:
	$(PYTHON) -m jinsa.stimulus bench

generated:
	mkdir -p $(BUILT)
	$(PYTHON) -m jinsa.array $(BUILT)/jinsa_array.spice
	$(PYTHON) -m jinsa.stimulus $(BUILT)

# GDS of the drawn slice, never committed
layout:
	$(PYTHON) layout/jinsa_slice.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs and prints its verdict before the target fails.
signoff: generated layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# Block benches at the crossings of the ranges, outside CI
crossings: generated layout
	signoff run crossings/jinsa_crossings.toml

# Amplifier offset over 200 samples and each run of 40, outside CI
offset: generated layout
	status=0; signoff run offset/jinsa_offset.toml || status=1; \
	$(PYTHON) -m jinsa.offset_runs build/signoff/jinsa_offset/spec/sa_offset || status=1; exit $$status

# Net-by-net account of the read energy, after signoff sim of read_energy at tt, outside CI
account:
	$(PYTHON) -m jinsa.account build/signoff/jinsa.sim.read_energy/spec/read_energy/tt

# Datasheet figures, from the last sign-off run
plots:
	$(PYTHON) -m jinsa.plots doc

clean:
	rm -rf build
