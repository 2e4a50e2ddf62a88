# the timed real-number model: its image, its bench at one corner, and the grid outside CI

MODEL_SOURCES := model/espel_model.sv model/tb_espel_model.sv
MODEL_CORNER ?= tt

.PHONY: model model-bench model-grid
model: build/model/espel_model.vvp

build/model/espel_model.vvp: $(MODEL_SOURCES) $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s tb_espel_model -o $@ $^

# the model against the transistors at one corner, as row model_agreement runs it
model-bench: all
	signoff sim signoff/espel.toml model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)

# outside CI: the model over temperature and VDDIO at every process, from the committed sweeps,
# with its plot (gnuplot)
# The plot is drawn even when grid points fail, so that the record shows them, and the rule
# still fails with the grid's status.
model-grid:
	tclsh sweeps/model_grid.tcl -out doc/model_grid.csv; status=$$?; \
	tclsh plots/plot_grid.tcl -csv doc/model_grid.csv -png doc/edge_grid.png && exit $$status
