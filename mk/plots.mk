# datasheet plots in doc/, drawn by gnuplot from transistor-level runs through signoff sim;
# the runs and their waveforms stay under build/plots

CORE_BUILD := build/espel_ctrl.vvp build/layout/espel_core.gds build/layout/espel_comp.gds
PLOT_LIB := scripts/plot_lib.tcl

.PHONY: plots
plots: doc/wake_tt.png doc/prbs7_eye.png doc/core_counts.png doc/vth_shift.png

doc/wake_tt.png: scripts/plot_wake.tcl benches/plot_wake.sp $(PLOT_LIB) $(CORE_BUILD) spice/*.spice
	tclsh scripts/plot_wake.tcl -png $@ -corner tt

doc/prbs7_eye.png: scripts/plot_eye.tcl benches/prbs.sp benches/prbs7.inc $(PLOT_LIB) $(CORE_BUILD) spice/*.spice
	tclsh scripts/plot_eye.tcl -png $@ -corners "tt ss"

doc/core_counts.png: scripts/plot_counts.tcl doc/core_counts.csv $(PLOT_LIB)
	tclsh scripts/plot_counts.tcl -png $@

doc/vth_shift.csv: scripts/vth_shift.tcl benches/plot_vth.sp doc/core_counts.csv $(PLOT_LIB) $(CORE_BUILD) spice/*.spice
	tclsh scripts/vth_shift.tcl run

doc/vth_shift.png doc/count_sensitivity.csv &: doc/vth_shift.csv
	tclsh scripts/vth_shift.tcl plot
