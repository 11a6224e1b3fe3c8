# Belowband build and checks
PYTHON ?= .venv/bin/python
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all capacitors prescaler sections layout layout_png test signoff check typical clean

all: capacitors prescaler layout

capacitors: cells/capacitors.spice

cells/capacitors.spice spec/capacitors.csv &: spec/filter.toml belowband/design.py
	$(PYTHON) -m belowband.design spec/filter.toml --out cells/capacitors.spice --table spec/capacitors.csv

prescaler: build/prescaler.vvp

build/prescaler.v: rtl/prescaler.sv scripts/synth_prescaler.ys
	mkdir -p build
	yosys -q -s scripts/synth_prescaler.ys

# gate-level prescaler for the whole-filter runs (d_cosim)
# Yosys writes no timescale, and the ivlng shim needs one on the top module.
# The 1 ps flop delay only orders the flops; the bridges carry the real edges.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build/prescaler.vvp: build/prescaler.v
	printf '`timescale 1ns / 1ps\n' | cat - build/prescaler.v > build/prescaler_cosim.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.001' -s prescaler -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v build/prescaler_cosim.v

# section layouts, drawn by Magic from the OTA and transmission-gate cells,
# and their pictures for the documents
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/run.tcl
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SECTIONS := section1 biquad_lowq biquad_highq

sections: $(SECTIONS:%=build/layout/%.gds) $(SECTIONS:%=build/layout/%.spice)

layout: sections build/layout/clockgen.gds build/layout/clockgen.spice build/layout/bias.gds \
  build/layout/belowband_core.gds build/layout/belowband_core.spice build/layout/belowband_core.lef

build/layout/ota_core.gds: layout/ota.tcl layout/common.tcl layout/run.tcl
	LAYOUT_SCRIPT=layout/ota.tcl $(MAGIC) < /dev/null

build/layout/tgate.gds: layout/tgate.tcl layout/common.tcl layout/run.tcl
	LAYOUT_SCRIPT=layout/tgate.tcl $(MAGIC) < /dev/null

build/layout/clockgen.gds: layout/clockgen.tcl layout/common.tcl layout/run.tcl
	LAYOUT_SCRIPT=layout/clockgen.tcl $(MAGIC) < /dev/null

# The sections read the cells' .mag files, which the cells' own runs write.
build/layout/%.gds: layout/%.tcl layout/section.tcl layout/common.tcl layout/run.tcl cells/capacitors.spice \
  build/layout/ota_core.gds build/layout/tgate.gds
	LAYOUT_SCRIPT=layout/$*.tcl $(MAGIC) < /dev/null

build/layout/bias.gds: layout/bias.tcl layout/common.tcl layout/run.tcl
	LAYOUT_SCRIPT=layout/bias.tcl $(MAGIC) < /dev/null

# the analog core places the drawn cells as they are in build/layout
build/layout/belowband_core.gds: layout/core.tcl layout/common.tcl layout/run.tcl \
  $(SECTIONS:%=build/layout/%.gds) build/layout/clockgen.gds build/layout/bias.gds
	LAYOUT_SCRIPT=layout/core.tcl $(MAGIC) < /dev/null

build/layout/belowband_core.lef: build/layout/belowband_core.gds layout/lef.tcl
	LAYOUT_CELL=belowband_core LAYOUT_SCRIPT=layout/lef.tcl $(MAGIC) < /dev/null

# The whole-filter runs simulate this extraction, with parallel fingers merged
# (signoff checks it against the schematic and against its own extraction).
build/layout/%.spice: build/layout/%.gds layout/extract.tcl belowband/fingers.py
	LAYOUT_CELL=$* LAYOUT_SCRIPT=layout/extract.tcl $(MAGIC) < /dev/null
	$(PYTHON) -m belowband.fingers build/layout/$*.ext.spice --name $* --out $@

layout_png: $(SECTIONS:%=doc/%_layout.png) doc/belowband_core_layout.png doc/clockgen_layout.png

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

test:
	$(PYTHON) -m pytest -q

# the prescaler's logic bench and its flow through OpenROAD, on their own
.PHONY: logic flow
# Both check that build/prescaler.v is the synthesis of the RTL, and the flow
# places and routes it.
logic: prescaler
	$(PYTHON) benches/logic.py --out build/logic
flow: prescaler
	$(PYTHON) benches/flow.py --out build/flow

# every configuration, whole and side by side, with its wall time; a failed
# one fails the target at the end. The section configurations are short, so
# they run beside the whole filter's.
SIGNOFF_LOGS := build/signoff_logs
signoff: all
	@mkdir -p $(SIGNOFF_LOGS); failed=""; jobs=""; \
	for config in $(CONFIGS); do \
	  log=$(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	  ( start=$$(date +%s); $(SIGNOFF) run $$config > $$log 2>&1; status=$$?; \
	    echo "== $$config: signoff wall time $$(( $$(date +%s) - start )) s" >> $$log; exit $$status ) & \
	  jobs="$$jobs $$!:$$config"; \
	done; \
	for job in $$jobs; do wait $${job%%:*} || failed="$$failed $${job#*:}"; done; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# the tests, the sign-off and what is still open; the tests run beside the
# sign-off and print when it ends
check: all
	@mkdir -p build; status=0; \
	( $(MAKE) --no-print-directory test > build/test.log 2>&1; echo $$? > build/test.status ) & \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait; echo "== tests"; cat build/test.log; \
	[ "$$(cat build/test.status)" = 0 ] || { echo "== tests failed"; status=1; }; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# the whole filter at the typical corner, range A
# Both runs go side by side and print nothing until they end; tone_1k, at reltol=1e-5, is the longer.
typical: all
	@echo "== tone_1k and tone_10k at typical, side by side, about a quarter of an hour"
	$(SIGNOFF) sim signoff/belowband.toml tone_1k tone_10k --corner typical --samples 0 -j 2

# block benches and tone_1k at the crossings, outside CI
# Mismatch rows are left out (--samples 0): they belong to the typical corner.
CROSSINGS := slow_hot_low,fast_hot_low,slow_rc_low,fast_rc_high
CROSSING_JOBS ?= 2

# The tone_1k step runs even when a block row is missed, so one run gives
# every figure. The target still fails at the end.
.PHONY: crossings
crossings: all
	@failed=0; \
	for step in blocks tone_1k; do \
	  if [ $$step = blocks ]; then benches="ota_dc switch clocks loop"; else benches=tone_1k; fi; \
	  start=$$(date +%s); \
	  $(SIGNOFF) sim crossings/crossings.toml $$benches --corner $(CROSSINGS) \
	    --samples 0 -j $(CROSSING_JOBS) --out build/crossings/$$step || failed=1; \
	  echo "== crossings $$step: wall time $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$failed

# recorded runs outside CI: convergence, full scale, aliasing, the sweep, output timing,
# supply rejection and recovery
# Every step runs even when another fails, so one run gives every figure.
RECORDED_JOBS ?= 3
RECORDED_OUT ?= build/recorded
RECORDED_STEPS := convergence full_scale alias sweep timing supply folded clock_range recovery events
RECORDED_CORNERS := typical,slow_cold,fast_hot
RECORDED_convergence := tone_1k tone_10k tone_b_5k tone_1k_tight tone_10k_tight tone_b_5k_tight --corner typical
RECORDED_full_scale := full_5k --corner slow_cold
RECORDED_alias := alias_a alias_b --corner typical
RECORDED_sweep := sweep_a1 sweep_a2 sweep_a3 sweep_a4 sweep_b1 sweep_b2 sweep_b3 sweep_b4 sweep_model --corner typical
RECORDED_timing := timing_b --corner $(RECORDED_CORNERS)
RECORDED_supply := psrr_a psrr_b --corner $(RECORDED_CORNERS)
RECORDED_recovery := overrange --corner $(RECORDED_CORNERS)
RECORDED_folded := supply_a1 supply_a2 --corner $(RECORDED_CORNERS)
RECORDED_clock_range := $(foreach clock,40k 200k,$(foreach range,a b,$(foreach kind,tone atten,clock_$(clock)_$(range)_$(kind)))) --corner $(RECORDED_CORNERS)
RECORDED_events := reset range_change --corner $(RECORDED_CORNERS)

.PHONY: recorded recorded_decks recorded_report $(addprefix recorded_,$(RECORDED_STEPS))
recorded: all recorded_decks
	@failed=0; \
	for step in $(RECORDED_STEPS); do $(MAKE) --no-print-directory recorded_$$step || failed=1; done; \
	$(MAKE) --no-print-directory recorded_report || failed=1; \
	exit $$failed

recorded_decks:
	$(PYTHON) recorded/make_decks.py --check

# Each step notes its command, start, commit, changed folders and the prescaler netlist's
# hash in $(RECORDED_OUT)/STEP.info, and the changes themselves in STEP.status and STEP.diff.
RECORDED_READS := cells benches signoff rtl belowband recorded
$(addprefix recorded_,$(RECORDED_STEPS)): recorded_%: recorded_decks
	@mkdir -p $(RECORDED_OUT)
	@command="$(SIGNOFF) sim recorded/recorded.toml $(RECORDED_$*) --samples 0 -j $(RECORDED_JOBS) --out $(RECORDED_OUT)/$*"; \
	changed=$$(git status --porcelain -- $(RECORDED_READS) | cut -c4- | cut -d/ -f1 | sort -u | tr '\n' ' '); \
	{ echo "command: $$command"; echo "start: $$(date -u '+%Y-%m-%d %H:%M:%S') UTC"; \
	  echo "commit: $$(git log -1 --format=%h)"; echo "changed: $$changed"; \
	  echo "prescaler: $$(sha256sum build/prescaler.v | cut -c1-16)"; } > $(RECORDED_OUT)/$*.info; \
	git status --porcelain -- $(RECORDED_READS) > $(RECORDED_OUT)/$*.status; \
	git diff -- $(RECORDED_READS) > $(RECORDED_OUT)/$*.diff; \
	echo "== $$command"; start=$$(date +%s); status=0; \
	$$command > $(RECORDED_OUT)/$*.log 2>&1 || status=$$?; \
	{ echo "wall_s: $$(( $$(date +%s) - start ))"; echo "status: $$status"; } >> $(RECORDED_OUT)/$*.info; \
	echo "== recorded $*: exit $$status, wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

recorded_report:
	$(PYTHON) scripts/recorded_report.py $(RECORDED_OUT) --csv doc/sweep.csv

# the datasheet's curves from the model at typical and doc/sweep.csv
CURVES := response passband noise
.PHONY: curves
curves: all
	$(SIGNOFF) sim recorded/recorded.toml curves --corner typical --out build/curves
	for curve in $(CURVES); do cp build/curves/spec/curves/typical/$$curve.png doc/$$curve.png; done

clean:
	rm -rf build
