.PHONY: flow

# the conversion logic through the stock OpenROAD flow, and its routed netlist in the benches;
# output in build/flow
flow:
	$(TCLSH) flow/run.tcl
