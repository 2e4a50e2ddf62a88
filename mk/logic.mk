# espel_ctrl: d_cosim image, gate netlist, transistor netlist and the two RTL benches

LOGIC_RTL := rtl/espel_ctrl.sv

build/espel_ctrl.vvp: rtl/espel_ctrl_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s espel_ctrl_cosim -o $@ $^

build/synth/espel_ctrl.v: $(LOGIC_RTL) flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/synth/espel_ctrl.log -c flow/synth.tcl

build/synth/espel_ctrl.spice: build/synth/espel_ctrl.v flow/gates2spice.tcl
	tclsh flow/gates2spice.tcl $< $@

.PHONY: logic logic-bench
logic: build/espel_ctrl.vvp build/synth/espel_ctrl.v build/synth/espel_ctrl.spice

logic-bench:
	tclsh benches/icarus_bench.tcl tb_espel_ctrl failures
	tclsh benches/icarus_bench.tcl tb_reset unknown_outputs
