SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/colza_rail.toml
CORNER ?= typical
PYTHON ?= python3
SIM_JOBS ?= 2

# written only once every corner has run, so that detector-loop never reads a partial sweep
VALUES_LOG := build/sweeps/fda_values.log

.PHONY: all setup cosim step sim test unit signoff pending plot mismatch trim-mismatch crossings supply-edges fda-values enable-delay clean

all: cosim gds

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

include mk/logic.mk
include mk/model.mk
include mk/flow.mk
include mk/datasheet.mk

cosim: build/colza_seq_cosim.so

# main job: the load step at one corner
step: setup gds
	signoff sim $(CONFIG) step --corner $(CORNER) --samples 0

sim: cosim gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

test: setup unit logic-test

signoff: cosim gds
	signoff run $(CONFIG)

# longer sweeps, run outside CI; doc/mismatch.rst and doc/notes.rst record their results
MISMATCH_SAMPLES ?= 50
CROSSINGS := slow_hot fast_low_hot fast_high_cold slow_bcs fast_wcs

mismatch: cosim gds
	mkdir -p build/sweeps
	signoff sim $(CONFIG) step loop testcell testmode accuracy trim --corner slow_cold --samples $(MISMATCH_SAMPLES) \
		--out build/sweeps/mismatch | tee build/sweeps/mismatch.log

# the trim search alone on the same samples, with each sample's codes and worst trimmed error
trim-mismatch: setup
	mkdir -p build/sweeps
	signoff sim $(CONFIG) trim --corner slow_cold --samples $(MISMATCH_SAMPLES) --out build/sweeps/trim | tee build/sweeps/trim.log
	grep -h "trim progress" build/sweeps/trim/spec/trim/*/command.log | sort -k6,6n | tee -a build/sweeps/trim.log

crossings: cosim gds
	mkdir -p build/sweeps
	for corner in $(CROSSINGS); do \
		signoff sim signoff/sweeps/colza_crossings.toml ea_gain step disable startup testcell \
			--corner $$corner --out build/sweeps/crossings.$$corner || exit 1; \
	done | tee build/sweeps/crossings.log

fda-values:
	mkdir -p build/sweeps
	rm -f $(VALUES_LOG)
	for corner in typical slow_cold fast_hot; do \
		signoff sim --schematic signoff/sweeps/colza_values.toml fda_values --corner $$corner -j $(SIM_JOBS) \
			--out build/sweeps/values.$$corner || exit 1; \
	done | tee $(VALUES_LOG).partial
	mv $(VALUES_LOG).partial $(VALUES_LOG)

$(VALUES_LOG): benches/fda_values.sp signoff/sweeps/colza_values.toml $(wildcard cells/colza_*.sp)
	$(MAKE) --no-print-directory fda-values

# doc/step_corners.png: vout and the gate at 85 C at each corner, from the step bench
STEP_PLOT_RUNS := $(foreach corner,typical slow_cold fast_hot,build/sweeps/plot.$(corner)/spec/step/$(corner)_temp_85/step_wave.txt)

plot: setup cosim gds
	for corner in typical slow_cold fast_hot; do \
		signoff sim $(CONFIG) step --corner $$corner --samples 0 --out build/sweeps/plot.$$corner || exit 1; \
	done
	$(PYTHON) scripts/plot_step.py doc/step_corners.png \
		"step bench at 85 C, colza_ea and colza_fda extracted, other blocks schematic (make plot)" $(STEP_PLOT_RUNS)

pending:
	@cat signoff/pending

# drawn blocks: one KLayout script a block writes build/gds/BLOCK.gds
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/colza_*.py))

# LU.b and wide-metal space on every drawn block
.PHONY: rules
rules: gds
	@test -n "$(LAYOUT_BLOCKS)" || { echo "rules: no drawn block under layout/" >&2; exit 1; }
	$(PYTHON) layout/rules.py $(LAYOUT_BLOCKS:%=build/gds/%.gds)

.PHONY: gds layout-plots
gds: $(LAYOUT_BLOCKS:%=build/gds/%.gds)

# The kit's PCell library writes its preprocessed modules to fixed names in
# the temporary folder and deletes them after loading, so two KLayout runs at
# once (parallel make, or fault builds side by side) would take each other's
# files. Each run gets a private temporary folder.
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	tmp=$$(mktemp -d) && { TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r $< -rd out=$@; rc=$$?; rm -rf $$tmp; exit $$rc; }

layout-plots: $(LAYOUT_BLOCKS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/plot.py
	tmp=$$(mktemp -d) && { TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON) layout/plot.py $< $@; rc=$$?; rm -rf $$tmp; exit $$rc; }

clean:
	rm -rf build spec

# supply step with 100 ns edges at every corner, outside CI; doc/notes.rst records its figures
supply-edges: cosim gds
	mkdir -p build/sweeps
	for corner in typical slow_cold fast_hot; do \
		signoff sim signoff/sweeps/colza_supply_edges.toml line --corner $$corner \
			--out build/sweeps/supply_edges.$$corner || exit 1; \
	done | tee build/sweeps/supply_edges.log

# the load's edge ENABLE_DELAY after en at every corner, 1.6 and 2.0 V, -40 and 85 C, outside CI;
# README and the datasheet give the delay from which the step rows hold
ENABLE_DELAY ?= 50u
enable-delay: cosim gds
	mkdir -p build/sweeps
	signoff sim $(CONFIG) enable_step --samples 0 --at delay=$(ENABLE_DELAY) --at vdd=1.6,2.0 --at temp=-40,85 \
		--at release=0,1 --out build/sweeps/enable_delay.$(ENABLE_DELAY) | tee build/sweeps/enable_delay.$(ENABLE_DELAY).log
