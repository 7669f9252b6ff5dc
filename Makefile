# Truldi: build, simulate and check.
# `make test` is the check that CI runs (see README.md).

SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota buffer bias clkgen tgate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlist test pytest signoff sim compensation clean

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

# ---- The check that CI runs (README.md; .ci/run calls it) ----
# make test: netlist the leaves, run pytest, run `signoff run` on each configuration in signoff/,
# then print signoff/pending. Each step runs in order and the first failure stops it.
# SIGNOFF_FLAGS passes options to `signoff run`, e.g. make test SIGNOFF_FLAGS=-j3 (default: all cores).
SIGNOFF ?= signoff
SIGNOFF_FLAGS ?=
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: pending

test:
	$(MAKE) --no-print-directory netlist
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

# pytest's exit code stands; exit 5 (no test collected) is a failure with its own message.
pytest:
	@echo "== pytest"
	$(PYTHON) -m pytest -q tests; rc=$$?; \
	  if [ $$rc -eq 5 ]; then echo "pytest collected no tests: failing"; fi; exit $$rc

# The verdict is signoff's: exit 0 for SIGNOFF PASS or SIGNOFF OPEN, non-zero for FAIL or ERROR.
# Its whole output is printed, so its last line (the verdict) stays visible.
signoff: netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/ (signoff/*.toml other than *.limits.toml)"; exit 1; }
	@for c in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $(SIGNOFF_FLAGS) $$c"; \
	  $(SIGNOFF) run $(SIGNOFF_FLAGS) $$c || { echo "== $$c: signoff exited non-zero"; exit 1; }; \
	done

# The open items: every row, cell and fault of the specification not yet met or built.
pending:
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "== signoff/pending: items not yet met or built"
	@cat signoff/pending

# ---- Design runs outside CI ----
# make sim: the whole filter at tt in fast mode (schematic, no mismatch), its figures, and a plot of
# its fitted response beside the charge model's (doc/filter_fast_tt.png).
SIM_DIR := build/signoff/truldi.sim.filter_fast/spec/filter_fast/tt
sim: netlist
	$(SIGNOFF) sim signoff/truldi.toml filter_fast --corner tt --samples 0
	$(PYTHON) -m truldi.plot $(SIM_DIR)/samples.txt --fclk 4.65e6 --out doc/filter_fast_tt.png

# make compensation: filter_fast at tt twice, as built and on a copy whose compensation switches are
# held open (tests/cases/no_compensation.patch); both results go to doc/compensation.md.
compensation: netlist
	rm -rf build/nocomp && mkdir -p build/nocomp/build
	git ls-files -z | xargs -0 cp --parents -t build/nocomp
	cp -r build/xschem build/nocomp/build/
	cd build/nocomp && patch -p1 < tests/cases/no_compensation.patch
	$(SIGNOFF) sim signoff/truldi.toml filter_fast --corner tt --samples 0 | tee build/compensation_on.log
	cd build/nocomp && $(SIGNOFF) sim signoff/truldi.toml filter_fast --corner tt --samples 0 | tee ../compensation_off.log
	$(PYTHON) -m truldi.compare build/compensation_on.log build/compensation_off.log > doc/compensation.md
	cat doc/compensation.md
