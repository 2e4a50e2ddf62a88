# each block's shortest bench at the crossings of the specification's ranges

.PHONY: crossings
crossings: build/espel_ctrl.vvp
	tclsh sweeps/crossings.tcl
