# datasheet plots in doc/, drawn by gnuplot from transistor-level runs through signoff sim;
# the runs and their waveforms stay under build/plots

CORE_BUILD := build/espel_ctrl.vvp build/layout/espel_core.gds build/layout/espel_comp.gds
PLOT_LIB := plots/plot_lib.tcl

.PHONY: plots
plots: doc/wake_tt.png doc/prbs7_eye.png doc/core_counts.png doc/vth_shift.png

doc/wake_tt.png: plots/plot_wake.tcl benches/plot_wake.sp $(PLOT_LIB) $(CORE_BUILD) spice/*.spice
	tclsh plots/plot_wake.tcl -png $@ -corner tt

doc/prbs7_eye.png: plots/plot_eye.tcl benches/prbs.sp benches/prbs7.inc $(PLOT_LIB) $(CORE_BUILD) spice/*.spice
	tclsh plots/plot_eye.tcl -png $@ -corners "tt ss"

doc/core_counts.png: plots/plot_counts.tcl doc/core_counts.csv $(PLOT_LIB)
	tclsh plots/plot_counts.tcl -png $@

doc/vth_shift.csv: plots/vth_shift.tcl benches/plot_vth.sp doc/core_counts.csv $(PLOT_LIB) $(CORE_BUILD) spice/*.spice
	tclsh plots/vth_shift.tcl run

doc/vth_shift.png doc/count_sensitivity.csv &: doc/vth_shift.csv
	tclsh plots/vth_shift.tcl plot

# outside CI: receiver thresholds with the tt codes held against those of a sign-off run
# The top bench is not run again (80 CPU minutes). REPORT names the signoff run of
# signoff/espel.toml that gives the detected codes, for example one that CI made in its own clone.
REPORT ?= build/signoff/espel/report.json

.PHONY: rx-spread
rx-spread: build/layout/espel_ls.gds plots/rx_spread.tcl $(PLOT_LIB)
	tclsh plots/rx_spread.tcl -report $(REPORT)
