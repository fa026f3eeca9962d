LOGIC_RTL := rtl/colza_seq.sv
LOGIC_STUB := tb/colza_test_stub.sv
LOGIC_BUILD := build/logic

.PHONY: logic-test logic-bench logic-reset logic-cosim testmode-standin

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
