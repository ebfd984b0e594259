# ============================================================================
# Makefile     Lufbal build, benches and tests
# ============================================================================

PYTHON   ?= python3
CONFIG   := signoff/lufbal.toml
CORNER   ?= tt
JOBS     ?= 2

.PHONY: all setup rtl layout layout-figures receive bench flow test signoff clean

all: rtl

# ============================================================================
# Set-up
# ============================================================================
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	for tool in ngspice iverilog signoff; do command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	touch $@

setup: build/.setup

# ============================================================================
# Logic
# ============================================================================
build/lufbal_sequencer.vvp: rtl/lufbal_sequencer.sv build/.setup
	iverilog -g2012 -o $@ rtl/lufbal_sequencer.sv

rtl: build/lufbal_sequencer.vvp

# ============================================================================
# Layout
# ============================================================================
LAYOUT_CELLS := balun dac detector filter comparator

build/gds/%.gds: layout/%.py layout/kit.py cells/%.spice | build/.setup
	$(PYTHON) layout/$*.py $@

# The filter's 1200 um input pair comes out of Magic as 240 fingers, which
# slow every transient by about 1.7 times, so the benches take Magic's
# extraction with the schematic's multi-finger devices rebuilt.
build/merged/filter.spice: build/gds/filter.gds layout/merge.py
	mkdir -p build/merged
	signoff extract signoff/filter.toml filter
	$(PYTHON) layout/merge.py build/extracted/filter.spice cells/filter.spice $@

layout: $(LAYOUT_CELLS:%=build/gds/%.gds) build/merged/filter.spice

# KLayout's Python renders the datasheet figures
layout-figures: layout
	$(PYTHON_EXE) layout/render.py $(LAYOUT_CELLS)

# ============================================================================
# Benches
# ============================================================================
receive: rtl layout
	signoff sim $(CONFIG) receive --corner $(CORNER) -j $(JOBS)

bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

signoff: rtl layout
	signoff run $(CONFIG)

# ============================================================================
# Flow
# ============================================================================
# The sequencer through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/sequencer_flow.py

# ============================================================================
# Tests
# ============================================================================
test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# ============================================================================
# Crossings and cases
# ============================================================================
# The project cases run in CI from signoff/cases.toml, and the crossings run
# here. A missed row still writes the table, and the target then fails with
# the run's status.
CROSSINGS := signoff/crossings/crossings.toml

.PHONY: crossings

crossings: layout
	signoff run $(CROSSINGS) -j $(JOBS); status=$$?; \
	$(PYTHON) doc/crossings.py $(CROSSINGS) build/signoff/crossings doc/crossings.rst && exit $$status

# ============================================================================
# Trim under a carrier
# ============================================================================
# The trim under a -32 dBm carrier takes over an hour, so it stays out of CI. A
# missed row still writes the result, and the target then fails with the
# run's status.
CARRIER := signoff/carrier/carrier.toml

.PHONY: carrier-trim mismatch-cases

carrier-trim: rtl layout
	signoff run $(CARRIER); status=$$?; \
	$(PYTHON) doc/carrier_trim.py $(CARRIER) build/signoff/carrier doc/carrier_trim.rst && exit $$status

# ============================================================================
# Cases over mismatch
# ============================================================================
# The supply-step and temperature cases over 8 mismatch samples at tt take
# about 16 trim samples, so they stay out of CI. The run's report is in
# build/signoff/mismatch, and its figures are recorded in the design notes.
MISMATCH := signoff/mismatch/mismatch.toml

mismatch-cases: rtl layout
	signoff run $(MISMATCH) -j $(JOBS)
