# espel_ctrl placed and routed by the stock OpenROAD flow, and its transistor netlist with the
# extracted wire load on clk

# flow hooks only; the scripts that run the flow or convert its netlist are left out
FLOW_TOOLS := flow/flow.tcl flow/synth.tcl flow/gates2spice.tcl
FLOW_INPUTS := flow/config.mk flow/espel_ctrl.sdc $(filter-out $(FLOW_TOOLS),$(wildcard flow/*.tcl))

.PHONY: flow
all: flow
flow: build/flow/espel_ctrl.spice

build/flow/espel_ctrl.v: build/synth/espel_ctrl.v flow/flow.tcl $(FLOW_INPUTS)
	tclsh flow/flow.tcl

# one flow run writes them all
build/flow/espel_ctrl.spef build/flow/flow.rpt: build/flow/espel_ctrl.v ;

build/flow/espel_ctrl.spice: build/flow/espel_ctrl.v build/flow/espel_ctrl.spef flow/gates2spice.tcl
	tclsh flow/gates2spice.tcl -spef build/flow/espel_ctrl.spef -wire clk $< $@
