# ============================================================================
# Makefile     Lufbal build, benches and tests
# ============================================================================

PYTHON   ?= python3
CONFIG   := signoff/lufbal.toml
CORNER   ?= tt
JOBS     ?= 2

.PHONY: all setup rtl receive bench test signoff clean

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
# Benches
# ============================================================================
receive: rtl
	signoff sim $(CONFIG) receive --corner $(CORNER) -j $(JOBS)

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

signoff: rtl
	signoff run $(CONFIG)

# ============================================================================
# Tests
# ============================================================================
test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
