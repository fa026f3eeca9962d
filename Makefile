CONFIG := signoff/colza_rail.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: all setup cosim step sim test unit signoff pending plot clean

all: cosim

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

include mk/logic.mk

cosim: build/colza_seq_cosim.so

# main job: the load step at one corner
step: setup
	signoff sim $(CONFIG) step --corner $(CORNER)

sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

test: setup unit logic-test

signoff: cosim
	signoff run $(CONFIG)

# doc/step_typical.png, generated from the step bench at typical
plot: step
	$(PYTHON) scripts/plot_step.py build/signoff/colza_rail.sim.step/spec/step/$(CORNER)/step_wave.txt \
		doc/step_$(CORNER).png "step bench, $(CORNER) corner, schematic (make plot)"

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
