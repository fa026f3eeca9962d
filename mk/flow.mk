FLOW_BUILD := build/flow

.PHONY: flow flow-bench flow-clean

flow:
	flow/run.sh

# the bench reads only the figures on stdout; the flow's own output goes to $(FLOW_BUILD)/flow.log
flow-bench:
	@flow/run.sh

flow-clean:
	rm -rf $(FLOW_BUILD)
