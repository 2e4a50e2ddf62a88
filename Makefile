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
include mk/receiver.mk

benches/prbs7.inc: benches/prbs7.tcl
	tclsh benches/prbs7.tcl $@

# the whole circuit at typical, then the counts, codes, READY time and edge rates of that run
# --at replaces the rows' own temperature and VDDIO ends, so the top bench runs once, at tt alone.
TYPICAL_OUT := build/typical

typical: all
	signoff sim signoff/espel.toml top --corner tt --at temp=27 --at vddio=3.3 --out $(TYPICAL_OUT)
	tclsh benches/top_summary.tcl $(TYPICAL_OUT)/spec/top/*/run.log

own-tests:
	tclsh tests/run.tcl

test: all
	tclsh tests/all.tcl

sweep-detector:
	tclsh sweeps/det_sweep.tcl

sweep-driver:
	tclsh sweeps/driver_sweep.tcl

clean:
	rm -rf build

# outside CI: mismatch samples at the conditions of least edge margin, and the order bench's seeds
mismatch: all
	tclsh sweeps/mismatch.tcl

# outside CI: one wake-up of the core at every detector-sweep condition, for the encoder fit
core-counts: all
	tclsh sweeps/core_counts.tcl $(if $(CORE_NETLIST),-netlist $(CORE_NETLIST))
