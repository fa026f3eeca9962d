# datasheet curves, run outside CI; each plot names its run in the title
CURVES := build/sweeps/curves
CURVE_CORNERS := typical slow_cold fast_hot
CURVE_CORNER_LIST := typical,slow_cold,fast_hot
SIGNOFF_LAYOUT := colza_ea and colza_fda extracted, other blocks schematic

LOOP_RUNS := $(foreach load,0.0 0.001 0.02,$(CURVES).loop/spec/loop/typical_iload_$(load)_temp_27.0)
PSRR_RUNS := $(foreach corner,$(CURVE_CORNERS),$(foreach temp,-40 27 85,$(CURVES).psrr/spec/psrr/$(corner)_temp_$(temp)_vdd_1.8))
STARTUP_RUNS := $(foreach corner,$(CURVE_CORNERS),$(foreach vin,1.6 2.0,$(CURVES).startup/spec/startup/$(corner)_vdd_$(vin)))

.PHONY: datasheet-plots detector-loop

datasheet-plots: gds
	mkdir -p build/sweeps
	signoff sim $(CONFIG) loop --corner typical --samples 0 --at iload=0,0.001,0.02 --at temp=27 \
		--out $(CURVES).loop
	signoff sim $(CONFIG) psrr --corner $(CURVE_CORNER_LIST) --out $(CURVES).psrr
	signoff sim $(CONFIG) startup --corner $(CURVE_CORNER_LIST) --out $(CURVES).startup
	$(PYTHON) scripts/plot_curves.py loop doc/loop_gain.png \
		"loop bench at typical, 27 C, $(SIGNOFF_LAYOUT) (make datasheet-plots, $(CURVES).loop)" $(LOOP_RUNS)
	$(PYTHON) scripts/plot_curves.py psrr doc/psrr.png \
		"psrr bench at 20 mA, $(SIGNOFF_LAYOUT) (make datasheet-plots, $(CURVES).psrr)" $(PSRR_RUNS)
	$(PYTHON) scripts/plot_curves.py startup doc/startup.png \
		"startup bench under 20 mA, each corner at its own temperature, $(SIGNOFF_LAYOUT) (make datasheet-plots, $(CURVES).startup)" \
		$(STARTUP_RUNS)

# device values and ring ratios, both from the schematic at every corner and temperature
VALUES_ARGUMENTS := $(foreach corner,$(CURVE_CORNERS),$(foreach temp,-40 27 85,\
	--run $(corner)_$(temp) build/sweeps/values.$(corner)/spec/fda_values/$(corner)_temp_$(temp)))
STEP_ARGUMENTS := --step typical_27 $(CURVES).step.typical/spec/step/typical \
	$(foreach corner,$(CURVE_CORNERS),$(foreach temp,-40 85,\
	--step $(corner)_$(temp) $(CURVES).step.$(corner)/spec/step/$(corner)_temp_$(temp)))

# reruns fda-values only when the deck, its configuration or a cell is newer than its log
detector-loop: $(VALUES_LOG)
	for corner in $(CURVE_CORNERS); do \
		signoff sim --schematic $(CONFIG) step --corner $$corner --samples 0 -j $(SIM_JOBS) \
			--out $(CURVES).step.$$corner || exit 1; \
	done
	$(PYTHON) scripts/detector_loop.py $(VALUES_ARGUMENTS) $(STEP_ARGUMENTS) | tee build/sweeps/detector_loop.log
