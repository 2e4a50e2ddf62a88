# stock OpenROAD flow on espel_ctrl; flow/flow.tcl runs it in build/flow/orfs

export DESIGN_NAME = espel_ctrl
export PLATFORM    = ihp-sg13g2

ESPEL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ESPEL_ROOT := $(abspath $(ESPEL_FLOW)/..)

# the project's own synthesis is placed and routed as it stands
export SYNTH_NETLIST_FILES = $(ESPEL_ROOT)/build/synth/espel_ctrl.v
export SDC_FILE            = $(ESPEL_FLOW)/espel_ctrl.sdc

# timing and repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# The platform's power ring needs a core of about 100 um, far more than the 1,900 um2 of cells,
# so the placement density keeps the cells together and the wires short.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.65
export MAKE_TRACKS   = $(ESPEL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(ESPEL_FLOW)/fastroute.tcl

# ports and the clock gate
# espel.spice buffers every output, so the flow buffers no port, and the gate and the port nets
# other than gclk are don't-touch from the floorplan on.
# Timing-driven placement is off because it starts by removing synthesis buffers, among them the
# one that keeps hold and clr apart.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export PRE_FLOORPLAN_TCL = $(ESPEL_FLOW)/dont_touch.tcl

# clock tree on the gated net only
# Liberty's fanout limit of 8 binds the tree as well, so a leaf takes at most 8 sinks. The tree is
# built of buf_1, which leaks 10 nA through power-down at ff, 105 C against 14 to 21 nA for buf_2.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -clk_nets gclk \
                  -buf_list {sg13g2_buf_1} -root_buf sg13g2_buf_1 -dont_use_dummy_load

# fill cells without decaps, placed before detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(ESPEL_FLOW)/fill.tcl

# checks and the routed netlist with its fill cells
export POST_FINAL_REPORT_TCL = $(ESPEL_FLOW)/report.tcl

export NUM_CORES = 1
export OR_SEED   = 1
