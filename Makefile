SHELL := /bin/bash
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all typical test own-tests signoff sweep-detector sweep-driver mismatch core-counts clean

all: logic layout benches/prbs7.inc

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/model.mk
include mk/plots.mk

benches/prbs7.inc: scripts/prbs7.tcl
	tclsh scripts/prbs7.tcl $@

# the whole circuit at typical: codes, ready time and edge rates
typical: all
	signoff sim signoff/espel.toml top --corner tt

own-tests:
	tclsh tests/run.tcl

test: all
	tclsh tests/all.tcl

sweep-detector:
	tclsh scripts/det_sweep.tcl

sweep-driver:
	tclsh scripts/driver_sweep.tcl

clean:
	rm -rf build

# outside CI: mismatch samples at the conditions of least edge margin, and the order bench's seeds
mismatch: all
	tclsh scripts/mismatch.tcl

# outside CI: one wake-up of the core at every detector-sweep condition, for the encoder fit
core-counts: all
	tclsh scripts/core_counts.tcl $(if $(CORE_NETLIST),-netlist $(CORE_NETLIST))
