# Belowband build and checks
PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all capacitors prescaler test signoff check typical clean

all: capacitors prescaler

capacitors: cells/capacitors.spice

cells/capacitors.spice spec/capacitors.csv &: spec/filter.toml belowband/design.py
	$(PYTHON) -m belowband.design spec/filter.toml --out cells/capacitors.spice --table spec/capacitors.csv

prescaler: build/prescaler.spice

build/prescaler.v: rtl/prescaler.sv scripts/synth_prescaler.ys
	mkdir -p build
	yosys -q -s scripts/synth_prescaler.ys

build/prescaler.spice: build/prescaler.v scripts/prescaler_spice.py
	$(PYTHON) scripts/prescaler_spice.py build/prescaler.v build/prescaler.spice

test:
	$(PYTHON) -m pytest -q

# every configuration, whole, with its wall time
signoff: all
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; start=$$(date +%s); \
	  $(SIGNOFF) run $$config || exit 1; \
	  echo "== $$config: signoff wall time $$(( $$(date +%s) - start )) s"; \
	done

# the tests, the sign-off and what is still open
check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# the whole filter at the typical corner, range A
typical: all
	$(SIGNOFF) sim signoff/belowband.toml tone_1k --corner typical
	$(SIGNOFF) sim signoff/belowband.toml tone_10k --corner typical

clean:
	rm -rf build
