# espel_ctrl placed and routed by the stock OpenROAD flow, and its transistor netlist with the
# extracted wire load on clk

FLOW_INPUTS := flow/config.mk flow/espel_ctrl.sdc $(wildcard flow/*.tcl)

.PHONY: flow
all: flow
flow: build/flow/espel_ctrl.spice

build/flow/espel_ctrl.v: build/synth/espel_ctrl.v scripts/flow.tcl $(FLOW_INPUTS)
	tclsh scripts/flow.tcl

# one flow run writes them all
build/flow/espel_ctrl.spef build/flow/flow.rpt: build/flow/espel_ctrl.v ;

build/flow/espel_ctrl.spice: build/flow/espel_ctrl.v build/flow/espel_ctrl.spef scripts/gates2spice.tcl
	tclsh scripts/gates2spice.tcl -spef build/flow/espel_ctrl.spef -wire clk $< $@
