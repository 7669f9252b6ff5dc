# Truldi: build, simulate and check.
# `make test` is the check that CI runs (see README.md).

SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota buffer bias clkgen tgate aaf_amp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3
# numpy's BLAS on one thread in every Python step, signoff's post scripts and commands included: the
# cores go to simulations running side by side, where a threaded BLAS only spins (pytest took 277
# CPU-seconds with it and 99 without, in the same wall time).
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all deps pdk-root netlist test pytest signoff sim compensation clean

all: netlist

# The Python packages that truldi/ and tests/ import, pinned to the versions the tests were run with.
PIP_PINS := numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0
deps:
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet --root-user-action=ignore $(PIP_PINS)

# Leaves are xschem schematics, netlisted with the kit's xschemrc, each wrapped in its .subckt.
# xschem may exit 0 without writing a netlist, so the file is checked after each run.
# The kit is checked first on every run: without it xschem only says that it wrote no netlist.
netlist: pdk-root $(NETLISTS)

# An empty PDK_ROOT is reported as empty, an undefined one as unset.
pdk-root:
	@test -n "$(PDK_ROOT)" && test -f "$(XSCHEMRC)" || { \
	  echo "PDK_ROOT is $(if $(PDK_ROOT),$(PDK_ROOT),$(if $(filter undefined,$(origin PDK_ROOT)),unset,empty)): it must be the folder that holds the SKY130 kit,"; \
	  echo "so that \$$PDK_ROOT/sky130A exists (xschem reads $(if $(PDK_ROOT),$(XSCHEMRC),\$$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc))"; \
	  exit 1; }

build/xschem/%.spice: xschem/%.sch | pdk-root
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x -b --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >/dev/null 2>&1 || true
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ is not wrapped in .subckt $*"; exit 1; }

clean:
	rm -rf build

# ---- The check that CI runs (README.md; .ci/run calls it) ----
# make test: install the pinned Python packages (deps), netlist the leaves, run pytest, check the antenna
# rules of every drawn block (layout-rules), check that the design module's wiring table is the build's
# (parasitics-check), run `signoff run` on each configuration in signoff/, then print signoff/pending. Each step runs in order and the first failure stops it.
# SIGNOFF_FLAGS passes options to `signoff run`, e.g. make test SIGNOFF_FLAGS=-j3 (default: all cores).
SIGNOFF ?= signoff
SIGNOFF_FLAGS ?=
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: pending

test:
	$(MAKE) --no-print-directory deps
	$(MAKE) --no-print-directory netlist
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory layout-rules
	$(MAKE) --no-print-directory parasitics-check
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

# pytest's exit code stands; exit 5 (no test collected) is a failure with its own message.
pytest:
	@echo "== pytest"
	$(PYTHON) -m pytest -q tests; rc=$$?; \
	  if [ $$rc -eq 5 ]; then echo "pytest collected no tests: failing"; fi; exit $$rc

# The verdict is signoff's: exit 0 for SIGNOFF PASS or SIGNOFF OPEN, non-zero for FAIL or ERROR.
# The configurations run at once (the drawn resonator's takes a fraction of the filter's time), each
# into build/signoff_NAME.log; then every log is printed whole, so that each verdict is its last line.
signoff: netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/ (signoff/*.toml other than *.limits.toml)"; exit 1; }
	@for c in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $(SIGNOFF_FLAGS) $$c (log: build/signoff_$$(basename $$c .toml).log)"; \
	  ( $(SIGNOFF) run $(SIGNOFF_FLAGS) $$c > build/signoff_$$(basename $$c .toml).log 2>&1; \
	    echo $$? > build/signoff_$$(basename $$c .toml).rc ) & \
	done; wait; \
	bad=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== $(SIGNOFF) run $$c"; cat build/signoff_$$n.log; \
	  rc=$$(cat build/signoff_$$n.rc 2>/dev/null || echo missing); \
	  if [ "$$rc" != 0 ]; then echo "== $$c: signoff exited $$rc"; bad=1; fi; \
	done; exit $$bad

# The open items: every row, cell and fault of the specification not yet met or built.
pending:
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "== signoff/pending: items not yet met or built"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi

# ---- Design runs outside CI ----
# make sim: the whole filter at tt in fast mode (the core and prefilter extracted, no mismatch), its figures, and a plot of
# its fitted response beside the charge model's in build/, so that the committed plots in doc/ keep
# the run that their captions name.
SIM_DIR := build/signoff/truldi.sim.filter_fast/spec/filter_fast/tt
sim: deps netlist layout-top
	@echo "== make sim: $(SIGNOFF) sim signoff/truldi.toml filter_fast --corner tt --samples 0"
	@echo "   the whole filter at transistor level, 300 clocks: 5 to 11 minutes of one core, silent while it runs;"
	@echo "   then its figures, and its plot in build/filter_fast_tt.png"
	$(SIGNOFF) sim signoff/truldi.toml filter_fast --corner tt --samples 0
	$(PYTHON) -m truldi.plot $(SIM_DIR)/samples.txt --fclk 4.65e6 --out build/filter_fast_tt.png \
	  --title "filter_fast at tt, no mismatch, the whole core extracted from its layout (make sim)"

# make compensation: filter_fast at tt twice, at once, as built and on a copy whose compensation
# switches are held open (tests/cases/no_compensation.patch, written by
# tests/cases/make_no_compensation.py); both on the schematic (--schematic), since the patch edits
# the netlists and not the drawn resonator_out. Both results go to doc/compensation.md.
compensation: netlist
	rm -rf build/nocomp && mkdir -p build/nocomp
	git archive HEAD | tar -x -C build/nocomp
	cd build/nocomp && patch -s -p1 < tests/cases/no_compensation.patch && $(MAKE) -s netlist
	$(SIGNOFF) sim signoff/truldi.toml filter_fast --corner tt --samples 0 --schematic \
	  --out build/compensation_on > build/compensation_on.log & \
	( cd build/nocomp && $(SIGNOFF) sim signoff/truldi.toml filter_fast --corner tt --samples 0 \
	  --schematic --out build/run > ../compensation_off.log ) & wait
	$(PYTHON) -m truldi.compare build/compensation_on.log build/compensation_off.log > doc/compensation.md
	cat doc/compensation.md

# make compensation-low-gain: filter_fast at tt, at once, on two copies of the committed tree whose
# integrator OTAs are loaded to a DC gain of about 100 (tests/cases/low_gain.patch, written by
# tests/cases/make_low_gain.py), one with the compensation as built and one with
# tests/cases/no_compensation.patch on top; both on the schematic, as in `make compensation`. ota_loop
# on the first copy runs before them and gives the loaded gain (its a0_db line). About 20 minutes on a
# quiet machine. Logs in build/lowgain/; doc/compensation.md, "At a gain of 100", quotes them.
.PHONY: compensation-low-gain mode-change
compensation-low-gain:
	rm -rf build/lowgain && mkdir -p build/lowgain
	for c in on off; do \
	  mkdir -p build/lowgain/$$c && git archive HEAD | tar -x -C build/lowgain/$$c && \
	  (cd build/lowgain/$$c && patch -s -p1 < tests/cases/low_gain.patch && \
	   { [ $$c = on ] || patch -s -p1 < tests/cases/no_compensation.patch; } && \
	   $(MAKE) -s netlist layout-blocks >/dev/null) || exit 1; \
	done
	cd build/lowgain/on && $(SIGNOFF) sim signoff/truldi.toml ota_loop --corner tt --out build/ota > ../ota_loop.log
	grep "a0_db" build/lowgain/on/build/ota/spec/ota_loop/tt/run.log
	for c in on off; do \
	  ( cd build/lowgain/$$c && $(SIGNOFF) sim signoff/truldi.toml filter_fast --corner tt --samples 0 \
	    --schematic --out build/run > ../$$c.log ) & \
	done; wait
	@for c in on off; do grep -H "^filter_fast tt:" build/lowgain/$$c.log || \
	  { echo "build/lowgain/$$c.log: no filter_fast figures"; exit 1; }; done

# make mode-change: the whole filter at tt through a change to slow mode and back (design review R8,
# benches/mode_change.sp in closing/mode_change.toml), the core and prefilter extracted, on a copy of
# the committed tree (build/mode_change_tree). 1640 clocks: about 25 minutes of one core beside
# other runs. Figures in build/mode_change.log, the envelope plot in build/mode_change.png
# (doc/mode_change.md).
MODE_RUN := build/mode_change_tree/build/run/spec/mode_change/tt
mode-change:
	rm -rf build/mode_change_tree && mkdir -p build/mode_change_tree
	git archive HEAD | tar -x -C build/mode_change_tree
	$(MAKE) -s -C build/mode_change_tree netlist layout-top
	set -o pipefail; cd build/mode_change_tree && $(SIGNOFF) sim closing/mode_change.toml mode_change \
	  --corner tt --samples 0 --out build/run | tee ../mode_change.log
	$(PYTHON) -m truldi.settle $(MODE_RUN)/samples.txt --clocks 1640 --plot build/mode_change.png \
	  --title "mode_change at tt, the core and prefilter extracted (make mode-change)"

# make curves: the datasheet's model curves. The `response` bench (closing/response.toml) runs the
# model in both modes at the four corners on the built tree; its response is drawn with the
# transistor fits of a whole signoff run (FITS, its spec folder) marked, and the THD sine at tt.
# A few minutes on 4 cores. Plots in build/curves/.
FITS ?= build/signoff/truldi/spec
FITS_RUN ?= $(FITS)
.PHONY: curves
curves: netlist layout-top
	rm -rf build/curves && mkdir -p build/curves
	set -o pipefail; $(SIGNOFF) sim closing/response.toml response --corner tt,ss_cold,ss_hot,ff_cold \
	  -j 4 --out build/curves/run | tee build/curves/response.log
	$(PYTHON) -m truldi.curves response build/curves/run/spec $(FITS) --out build/curves/response_corners.png \
	  --title "model response at four corners, the extracted core's capacitors (make curves); marks: transistor fits ($(FITS_RUN))"
	$(PYTHON) -m truldi.curves thd build/curves/run/spec/response/tt/fast/model_sine.out \
	  --out build/curves/thd_tt.png

# make compensation-plot: the fitted responses of `make compensation` and `make
# compensation-low-gain` on one plot (build/compensation_low_gain.png); both must have run.
.PHONY: compensation-plot
compensation-plot:
	$(PYTHON) -m truldi.curves fits --fclk 4.65e6 --out build/compensation_low_gain.png \
	  --curve "OTAs as built, compensated=build/compensation_on/spec/filter_fast/tt/samples.txt" \
	  --curve "OTAs as built, switches open=build/nocomp/build/run/spec/filter_fast/tt/samples.txt" \
	  --curve "OTAs at a gain of 100, compensated=build/lowgain/on/build/run/spec/filter_fast/tt/samples.txt" \
	  --curve "OTAs at a gain of 100, switches open=build/lowgain/off/build/run/spec/filter_fast/tt/samples.txt" \
	  --title "filter_fast at tt, schematic (make compensation, make compensation-low-gain)"

# ---- Closing the corners: runs outside CI, recorded in doc/ ----
# Each takes the cores given by JOBS (default: all). Plain `signoff sim` output goes to build/*.log;
# truldi.runs turns it into the tables of doc/recovery.md and doc/crossings.md.
JOBS ?= $(shell nproc)
comma := ,
CORNERS := tt,ss_cold,ss_hot,ff_cold
RECOVERY := recovery_rail_fast recovery_rail_slow recovery_burst_fast recovery_burst_slow
CROSSINGS := ss_cold_typrc,ff_hot_lowv,ss_lowrc_hot,ff_highrc_cold
BLOCK_BENCHES := ota_loop buffer_loop bias_startup clkgen_check tgate_check
# the crossing with the least block margin, where the whole filter runs (doc/crossings.md says why)
CROSSING ?= ss_lowrc_hot

.PHONY: recovery crossings crossings-blocks crossings-filter

# make recovery: the whole filter from the rails and after a burst, every corner, both modes
# (16 runs of 600 or 800 clocks, each 17 to 30 minutes of one core). It runs on a copy of the
# committed tree (git archive HEAD in build/recovery_tree), so that edits made meanwhile don't reach
# runs that start later.
recovery:
	@echo "== recovery: 16 runs of the whole filter, about $$(( 16 * 25 / $(JOBS) + 25 )) minutes on $(JOBS) cores"
	rm -rf build/recovery_tree && mkdir -p build/recovery_tree
	git archive HEAD | tar -x -C build/recovery_tree
	$(MAKE) -s -C build/recovery_tree netlist layout-top
	cd build/recovery_tree && $(SIGNOFF) sim closing/recovery.toml $(RECOVERY) --corner $(CORNERS) \
	  --samples 0 -j $(JOBS) --out build/recovery | tee ../recovery.log
	$(PYTHON) -m truldi.runs build/recovery.log --benches $(subst $(eval) ,$(comma),$(RECOVERY)) \
	  --corners $(CORNERS) > build/recovery_tables.md
	cat build/recovery_tables.md

# make crossings: each block's bench at the crossings, then the whole filter at $(CROSSING)
crossings: crossings-blocks crossings-filter

crossings-blocks: netlist layout-blocks
	@echo "== crossings: $(words $(BLOCK_BENCHES)) block benches at 4 crossings, a few minutes"
	$(SIGNOFF) sim closing/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/crossings | tee build/crossings_blocks.log
	$(PYTHON) -m truldi.runs build/crossings_blocks.log --benches $(subst $(eval) ,$(comma),$(BLOCK_BENCHES)) \
	  > build/crossings_blocks.md

crossings-filter: netlist layout-top
	@echo "== crossings: filter_fast and filter_slow at $(CROSSING), about 15 minutes"
	$(SIGNOFF) sim closing/crossings.toml filter_fast filter_slow --corner $(CROSSING) --samples 0 \
	  -j $(JOBS) --out build/crossings_filter | tee build/crossings_filter.log
	$(PYTHON) -m truldi.runs build/crossings_filter.log --benches filter_fast,filter_slow \
	  --corners $(CROSSING) > build/crossings_filter.md

# make system: the system designer's runs of the whole filter on the extracted core, outside CI
# (closing/system.toml, doc/system.md), each into build/system/NAME: the fit's cross-check with tones
# at tt and ss_cold, the largest input, supply rejection at the centre and at the clock's image, the
# agnd source and the clock's duty cycle. About 150 CPU-minutes; JOBS runs at once.
SYSTEM_RUNS := tones thd psrr agnd duty
.PHONY: system $(SYSTEM_RUNS:%=system-%)
system: $(SYSTEM_RUNS:%=system-%)
system-tones: netlist layout-top
	$(SIGNOFF) sim closing/system.toml tone --corner tt,ss_cold --at ftone=365e3,465e3,565e3 \
	  -j $(JOBS) --out build/system/tones > build/system_tones.log 2>&1
system-thd: netlist layout-top
	$(SIGNOFF) sim closing/system.toml tone --corner tt --at ftone=465e3 --at atone=0.2,0.3,0.4,0.5 \
	  -j $(JOBS) --out build/system/thd > build/system_thd.log 2>&1
system-psrr: netlist layout-top
	$(SIGNOFF) sim closing/system.toml psrr --corner tt --at fripple=465e3,4.185e6 \
	  -j $(JOBS) --out build/system/psrr > build/system_psrr.log 2>&1
system-agnd: netlist layout-top
	$(SIGNOFF) sim closing/system.toml filter_fast --corner tt --samples 0 --at ragnd=100,1000 \
	  -j $(JOBS) --out build/system/agnd > build/system_agnd.log 2>&1
	$(SIGNOFF) sim closing/system.toml filter_fast --corner tt --samples 0 --at cagnd=100p \
	  -j $(JOBS) --out build/system/agnd_c > build/system_agnd_c.log 2>&1
system-duty: netlist layout-top
	$(SIGNOFF) sim closing/system.toml filter_fast --corner tt,ss_hot --samples 0 --at duty=0.4,0.6 \
	  -j $(JOBS) --out build/system/duty > build/system_duty.log 2>&1

# make bwbudget: filter_fast at tt as built and on copies made by the diagnostic patches
# tests/cases/bw_*.patch, all at once, about 15 minutes (the quarter-rate runs about 20). Each copy is
# the committed tree (git archive HEAD) with its own netlists; its output goes to build/bw/NAME.log
# (doc/bandwidth_budget.md)
BW_CASES := $(basename $(notdir $(wildcard tests/cases/bw_*.patch)))
.PHONY: bwbudget
bwbudget:
	@echo "== bwbudget: filter_fast at tt as built and for $(BW_CASES), about 20 minutes"
	rm -rf build/bw && mkdir -p build/bw
	for c in built $(BW_CASES); do \
	  mkdir -p build/bw/$$c && git archive HEAD | tar -x -C build/bw/$$c && \
	  (cd build/bw/$$c && { [ $$c = built ] || patch -s -p1 < $(CURDIR)/tests/cases/$$c.patch; } && \
	   $(MAKE) -s netlist layout-top >/dev/null) || exit 1; \
	done
	for c in built $(BW_CASES); do \
	  ( cd build/bw/$$c && $(SIGNOFF) sim signoff/truldi.toml filter_fast --corner tt --samples 0 --out build/run > ../$$c.log ) & \
	done; wait
	grep -H "^filter_fast tt:" build/bw/*.log

# ---- layout ----
# make layout: resonator_out and resonator_in drawn by layout/resonators.tcl (Magic, batch), each in a
# folder of its own under build/layout, since Magic loads any cell of the same name that an earlier
# run saved in its folder; then for each the netlist that the filter benches simulate,
# build/layout/CELL.ext.spice: Magic's flat extraction, capacitance only, with the fingers of each
# device merged (layout/extract.tcl), in the schematic's port order and with each node's junctions
# as Magic measured them (layout/ports.py, checked by layout/junctions.py). Every Magic log is read
# against layout/magic_warnings.txt (layout/magic_log.py): an error or a warning not listed there
# stops the build. signoff needs the GDS and the netlists, so the signoff target builds them first.
# make layout-plot: doc/resonator_out_layout.png and doc/resonator_in_layout.png from the built GDS.
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
RESONATORS := resonator_out resonator_in
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
.PHONY: layout layout-plot

layout:
	rm -rf build/layout && mkdir -p build/layout
	for c in $(RESONATORS); do \
	  d=build/layout/$$c; mkdir -p $$d; \
	  echo "magic: layout/resonators.tcl -> $$d/$$c.gds, then layout/extract.tcl (logs in $$d)"; \
	  (cd $$d && CELL=$$c $(MAGIC) ../../../layout/resonators.tcl < /dev/null > magic.log 2>&1) || \
	    { echo "Magic exited $$? on layout/resonators.tcl ($$c): see $$d/magic.log"; exit 1; }; \
	  $(PYTHON) layout/magic_log.py $$d/magic.log || exit 1; \
	  test -s $$d/$$c.gds || { echo "Magic wrote no GDS of $$c: see $$d/magic.log"; exit 1; }; \
	  (cd $$d && CELL=$$c $(MAGIC) ../../../layout/extract.tcl < /dev/null > extract.log 2>&1) || \
	    { echo "Magic exited $$? on layout/extract.tcl ($$c): see $$d/extract.log"; exit 1; }; \
	  $(PYTHON) layout/magic_log.py $$d/extract.log || exit 1; \
	  test -s $$d/$${c}_flat.spice || { echo "Magic wrote no extracted netlist of $$c: see $$d/extract.log"; exit 1; }; \
	  $(PYTHON) layout/ports.py $$d/$${c}_flat.spice spice/$$c.sp $$c > build/layout/$$c.ext.spice || exit 1; \
	  $(PYTHON) layout/junctions.py $$d/$${c}_flat.ext build/layout/$$c.ext.spice > $$d/junctions.txt || \
	    { cat $$d/junctions.txt; exit 1; }; \
	  cp $$d/$$c.gds build/layout/$$c.gds; \
	done

signoff: layout

layout-plot: layout
	for c in $(RESONATORS); do $(PYTHON_EXE) layout/plot.py build/layout/$$c.gds doc/$${c}_layout.png || exit 1; done

# make layout-rules: antenna rules of every drawn block by Magic's antennacheck on the kit's rules,
# each after a planted case that it must catch (layout/rules.py); work files in build/rules/CELL.
# Density is not judged on a block: the kit's rules apply to 700 um windows of the chip after fill.
.PHONY: layout-rules
layout-rules: layout layout-top
	for c in $(RESONATORS); do $(PYTHON) layout/rules.py build/layout/$$c.gds $$c --work build/rules/$$c || exit 1; done
	for b in $(BLOCKS); do $(PYTHON) layout/rules.py build/blocks/$$b.gds $$b --work build/rules/$$b || exit 1; done
	$(PYTHON) layout/rules.py build/top/truldi.gds truldi --work build/rules/truldi

# make parasitics-check: truldi/parasitics.py, the wiring that the design module, ota_loop's loads and
# Cc take from the drawn resonators (design review R24), against the build's extraction; a redrawn
# resonator that moves a figure by more than 5% (or 5 fF) fails until the table is written again
# (`python3 -m truldi.extracted --out truldi/parasitics.py ...`, then Cc checked with truldi.design).
# It also compares benches/aaf_wires.inc, the drawn prefilter's wiring that aaf_loop and the model
# take, with signoff's extraction of the built block (`signoff extract`; truldi/aafwires.py); a redrawn
# prefilter that moves a branch by more than 5% (or 5 fF) fails until the file is written again
# (`python3 -m truldi.aafwires --out benches/aaf_wires.inc build/aafx/aaf.spice`).
.PHONY: parasitics-check
parasitics-check: layout
	$(PYTHON) -m truldi.extracted --check $(RESONATORS:%=build/layout/%.ext.spice)
	rm -rf build/aafx
	$(SIGNOFF) extract signoff/aaf.toml aaf --to build/aafx
	$(PYTHON) -m truldi.aafwires --check build/aafx/aaf.spice

# ---- Drawn blocks: bias, clkgen and the prefilter aaf ----
# make layout-blocks: layout/bias.tcl, layout/clkgen.tcl and layout/aaf.tcl (Magic, batch) draw each
# block into build/blocks and write its GDS. signoff extracts the simulated netlists itself
# (signoff/bias.toml, signoff/clkgen.toml, signoff/aaf.toml, signoff/truldi.toml), so no netlist is
# built here. Each run fails on Magic's
# exit code, on a missing GDS, and on an error or a warning in its log that layout/magic_warnings.txt
# does not accept (layout/magic_log.py).
BLOCKS := bias clkgen aaf
.PHONY: layout-blocks

layout-blocks: pdk-root
	@rm -rf build/blocks && mkdir -p build/blocks
	@for b in $(BLOCKS); do \
	  echo "magic: layout/$$b.tcl -> build/blocks/$$b.gds (log build/blocks/$$b.log)"; \
	  ( cd build/blocks && $(MAGIC) ../../layout/$$b.tcl < /dev/null > $$b.log 2>&1 ) || \
	    { echo "Magic exited $$? on layout/$$b.tcl: see build/blocks/$$b.log"; exit 1; }; \
	  $(PYTHON) layout/magic_log.py build/blocks/$$b.log || exit 1; \
	  test -s build/blocks/$$b.gds || { echo "Magic wrote no GDS for $$b: see build/blocks/$$b.log"; exit 1; }; \
	done

layout: layout-blocks

# ---- The top level: truldi ----
# make layout-top: truldi drawn by layout/truldi.tcl (Magic, batch) from the built blocks into build/top,
# then the netlist that the filter benches simulate, build/top/truldi.ext.spice, as for the resonators:
# layout/extract.tcl (flat, capacitance only, fingers merged), layout/ports.py against spice/truldi.sp,
# layout/junctions.py. The blocks' inner nodes are renamed from xrin.vgl to xrin_vgl, the form in which
# signoff writes a bench's probes of a flat netlist (v(xdut.xrin.vgl) becomes xdut.xrin_vgl).
# Every Magic log is read against layout/magic_warnings.txt (layout/magic_log.py).
.PHONY: layout-top layout-top-plot
layout-top: layout
	rm -rf build/top && mkdir -p build/top
	@echo "magic: layout/truldi.tcl -> build/top/truldi.gds, then layout/extract.tcl (logs in build/top)"
	(cd build/top && $(MAGIC) ../../layout/truldi.tcl < /dev/null > magic.log 2>&1) || \
	  { echo "Magic exited $$? on layout/truldi.tcl: see build/top/magic.log"; exit 1; }
	$(PYTHON) layout/magic_log.py build/top/magic.log
	test -s build/top/truldi.gds || { echo "Magic wrote no GDS of truldi: see build/top/magic.log"; exit 1; }
	(cd build/top && CELL=truldi $(MAGIC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1) || \
	  { echo "Magic exited $$? on layout/extract.tcl (truldi): see build/top/extract.log"; exit 1; }
	$(PYTHON) layout/magic_log.py build/top/extract.log
	test -s build/top/truldi_flat.spice || { echo "Magic wrote no extracted netlist of truldi: see build/top/extract.log"; exit 1; }
	$(PYTHON) layout/ports.py build/top/truldi_flat.spice spice/truldi.sp truldi > build/top/truldi.ports.spice
	perl -pe 's/\b((?:xrin|xrout|xclk|xbias|xaaf)\.\S*)/(my $$t=$$1) =~ tr|.|_|; $$t/ge' \
	  build/top/truldi.ports.spice > build/top/truldi.ext.spice
	$(PYTHON) layout/junctions.py build/top/truldi_flat.ext build/top/truldi.ports.spice > build/top/junctions.txt || \
	  { cat build/top/junctions.txt; exit 1; }

signoff: layout-top

# make layout-top-plot: doc/truldi_layout.png from the built GDS.
layout-top-plot: layout-top
	$(PYTHON_EXE) layout/plot.py build/top/truldi.gds doc/truldi_layout.png

# make layout-blocks-plot: doc/bias_layout.png, doc/clkgen_layout.png and doc/aaf_layout.png from the
# built GDS.
.PHONY: layout-blocks-plot
layout-blocks-plot: layout-blocks
	for b in $(BLOCKS); do $(PYTHON_EXE) layout/plot.py build/blocks/$$b.gds doc/$${b}_layout.png || exit 1; done


# make couplings: doc/couplings.md, the extracted couplings between each resonator's top plates and
# virtual grounds and its bottom plates and outputs (layout/couplings.py), from a fresh build.
.PHONY: couplings
couplings: layout
	{ echo "# Extracted couplings between the two groups"; echo; \
	  echo "A stray-insensitive integrator is insensitive only to capacitance from its top plates and virtual"; \
	  echo "grounds to ground. Each capacitance listed here, from a top plate or virtual ground to a bottom plate,"; \
	  echo "an output or an input, is a branch of its own. The unit fringe between a capacitor's own plates is"; \
	  echo "listed apart: equal in every unit, it leaves the ratios alone."; echo; \
	  echo "This file is generated by \`make couplings\` (layout/couplings.py) from the layout of commit"; \
	  echo "$$(git describe --always --dirty), Magic's flat capacitance extraction that the benches simulate"; \
	  echo "(build/layout/CELL.ext.spice). Do not edit it: run \`make couplings\` again."; echo; \
	  for c in $(RESONATORS); do $(PYTHON) layout/couplings.py build/layout/$$c.ext.spice spice/$$c.sp $$c || exit 1; echo; done; \
	} > build/couplings.md && mv build/couplings.md doc/couplings.md
