SHELL := /bin/bash
export TMPDIR ?= /tmp

.PHONY: all typical test own-tests signoff sweep-detector sweep-driver clean

all: logic benches/prbs7.inc

include mk/logic.mk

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
