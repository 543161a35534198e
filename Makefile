PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all sequencer test signoff check dc clean

all: sequencer

sequencer: build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.spice

build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.spice: rtl/sequencer.sv flow/netlist.tcl
	tclsh flow/netlist.tcl

test:
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	$(SIGNOFF) run signoff/tekra.toml

check: test signoff

# One DC conversion at the typical corner, printed as the estimator reads it
dc: sequencer
	$(SIGNOFF) sim signoff/tekra.toml dc --corner tt --at udc=0.45

clean:
	rm -rf build
