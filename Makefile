# Truldi: build, simulate and check.
# `make test` is the check that CI runs (see README.md).

SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota buffer bias clkgen tgate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlist test pytest signoff deps sim clean

all: netlist

# Leaves are xschem schematics, netlisted with the kit's xschemrc, each wrapped in its .subckt.
# xschem may exit 0 without writing a netlist, so the file is checked after each run.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x -b --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >/dev/null 2>&1 || true
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ is not wrapped in .subckt $*"; exit 1; }

clean:
	rm -rf build
