LOGIC_RTL := rtl/colza_seq.sv
LOGIC_STUB := tb/colza_test_stub.sv
LOGIC_BUILD := build/logic

.PHONY: logic-test logic-bench logic-reset logic-cosim testmode-standin logic-model-bench

# vlnggen names the library after the first .v source and exits 0 even when verilator fails, so the copy is the check
build/colza_seq_cosim.so: rtl/colza_seq_cosim.v $(LOGIC_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b -q -- vlnggen -Wall -j 2 ../../rtl/colza_seq_cosim.v ../../$(LOGIC_RTL)
	cp build/cosim/colza_seq_cosim.so $@

$(LOGIC_BUILD)/colza_seq_tb/colza_seq_tb: tb/colza_seq_tb.sv $(LOGIC_STUB) $(LOGIC_RTL)
	rm -rf $(LOGIC_BUILD)/colza_seq_tb
	mkdir -p $(LOGIC_BUILD)/colza_seq_tb
	verilator --binary --timing -j 2 --top-module colza_seq_tb --Mdir $(LOGIC_BUILD)/colza_seq_tb -o colza_seq_tb $^

$(LOGIC_BUILD)/colza_seq_reset_tb.vvp: tb/colza_seq_reset_tb.sv $(LOGIC_STUB) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ $^

logic-bench: $(LOGIC_BUILD)/colza_seq_tb/colza_seq_tb
	$< +verilator+quiet

logic-reset: $(LOGIC_BUILD)/colza_seq_reset_tb.vvp
	vvp -n $<

logic-cosim: build/colza_seq_cosim.so
	rm -rf $(LOGIC_BUILD)/cosim_order
	mkdir -p $(LOGIC_BUILD)/cosim_order
	cd $(LOGIC_BUILD)/cosim_order && ROOT=$(CURDIR) ngspice -b $(CURDIR)/tests/cases/cosim_order.sp

testmode-standin: build/colza_seq_cosim.so
	signoff sim tests/cases/testmode_standin.toml testmode

logic-test: logic-bench logic-reset logic-cosim testmode-standin

# self-checking bench around the real-number model, one run a case
MODEL_TB_CASES := good_part slow_part marginal_part release_overshoot dead_comparator dead_sink \
	uv_flag_stuck_high ov_flag_stuck_high fired_stuck_high reset_mid_run second_start
MODEL_SOURCES := $(wildcard model/colza_*.sv)

$(LOGIC_BUILD)/colza_seq_model_tb/colza_seq_model_tb: tb/colza_seq_model_tb.sv $(LOGIC_RTL) $(MODEL_SOURCES)
	rm -rf $(LOGIC_BUILD)/colza_seq_model_tb
	mkdir -p $(LOGIC_BUILD)/colza_seq_model_tb
	verilator --binary --timing -j 2 -Wno-fatal --top-module colza_seq_model_tb \
		--Mdir $(LOGIC_BUILD)/colza_seq_model_tb -o colza_seq_model_tb $^ > $(LOGIC_BUILD)/colza_seq_model_tb.build.log 2>&1 \
		|| { tail -n 30 $(LOGIC_BUILD)/colza_seq_model_tb.build.log >&2; exit 1; }

# a case that prints no count of its own failures counts as one
logic-model-bench: $(LOGIC_BUILD)/colza_seq_model_tb/colza_seq_model_tb
	@failures=0; \
	for name in $(MODEL_TB_CASES); do \
		params=; test -f tests/cases/logic/$$name.txt && params=+colza_params=tests/cases/logic/$$name.txt; \
		$< +verilator+quiet +case=$$name $$params > $(LOGIC_BUILD)/case_$$name.log 2>&1; \
		grep -E '^(ok|FAIL) ' $(LOGIC_BUILD)/case_$$name.log; \
		count=$$(sed -n 's/^case_failures = \([0-9][0-9]*\)$$/\1/p' $(LOGIC_BUILD)/case_$$name.log); \
		if [ -z "$$count" ]; then echo "FAIL   $$name: no result, see $(LOGIC_BUILD)/case_$$name.log"; count=1; fi; \
		failures=$$((failures + count)); \
	done; \
	echo "failures = $$failures"
