# ============================================================================
# Makefile             build, bench and test the pwcdc macro
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all cells deps test pytest signoff pending sweep bench blocks holds clean jitter dither clock plots layout layout-cell layout-png

all: cells

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
# The unit arrays are typed out by a script. The committed netlists are the
# ones simulated; sign-off checks that they equal these rebuilt copies.
GENERATED := build/gen/pwcdc_bias.spice build/gen/pwcdc_sources.spice

cells: $(GENERATED)

$(GENERATED) &: cells/gen_sources.py
	$(PYTHON) $< build/gen

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: cells layout pytest signoff pending

# Python packages the measurement scripts and tests import
deps:
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

pytest: deps
	$(PYTHON) -m pytest -q

signoff: cells layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Design work
# ----------------------------------------------------------------------------
# The macro benches include the top level's wiring extraction and simulate
# the drawn blocks, so the layouts are drawn first (a few seconds). The
# sweep's folder is named here for the table's grep.
SWEEP_OUT := build/signoff/pwcdc.sim.sweep

sweep: cells deps layout
	signoff sim signoff/pwcdc.toml sweep --corner $(CORNER) --out $(SWEEP_OUT)
	@grep "^sweep dC" $(SWEEP_OUT)/spec/sweep/$(CORNER)/post.log

bench: cells deps layout
	signoff sim signoff/pwcdc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build .pytest_cache

# ----------------------------------------------------------------------------
# Block benches, run from their own folder
# ----------------------------------------------------------------------------
# dac_step runs last, because it exits non-zero while its step window stays
# unmet (pending row dac_local_step).
BLOCKS := reset schmitt sources merged merged_ss_cold merged_ff_hot merged_mc bias_pd hold_noise dac_step

# The merged benches compare the netlists with copies that have every
# merged instance written out as single units.
REPEATED := build/gen_repeated/pwcdc_bias.spice build/gen_repeated/pwcdc_sources.spice

$(REPEATED) &: cells/gen_sources.py
	$(PYTHON) $< --repeated build/gen_repeated

blocks: $(REPEATED)
	@mkdir -p build
	@for block in $(BLOCKS); do \
	    echo "== block bench $$block"; \
	    (cd benches/blocks && ngspice -b $$block.sp > ../../build/blocks_$$block.log 2>&1) || exit 1; \
	    grep -E "^[a-z_0-9]+ *= *[-0-9.eE+]+" build/blocks_$$block.log | head -40; \
	done

# Record run of the offset DAC steps over 300 samples, outside CI. It exits
# non-zero while the step window stays unmet, as the block bench does.
DAC_SAMPLES ?= 300

.PHONY: dac-record
dac-record:
	@mkdir -p build
	(cd benches/blocks && /usr/bin/time -f "cpu %U s user, %S s system" \
	    ngspice -D samples=$(DAC_SAMPLES) -b dac_step.sp > ../../build/dac_record.log 2>&1); \
	status=$$?; grep -E "^[a-z_0-9]+ *= *[-0-9.eE+]+|^cpu" build/dac_record.log; exit $$status

# The hold bench of pwcdc_reset runs at every locked corner, each in its own
# folder, where corner.spice selects the section of corners.lib.
HOLD_CORNERS := tt ss_cold ss_hot ff_hot
HOLD_NETLIST := build/holds/pwcdc_reset.spice

build/layout/pwcdc_reset.gds: layout/pwcdc_reset.tcl layout/rows.tcl layout/route.tcl
	$(MAKE) --no-print-directory layout-cell CELL=pwcdc_reset

# Drawn reset extracted with capacitance, in the schematic's port order.
# ngspice reads the marks that ext2spice leaves on floating nodes as
# parameters, so they are dropped. The hold node carries no label in the
# layout, so the gate of the 10/10 hold capacitor is renamed hold for the
# bench's probes.
$(HOLD_NETLIST): build/layout/pwcdc_reset.gds cells/pwcdc_reset.spice
	@mkdir -p build/holds/extract
	cd build/holds/extract && printf '%s\n' \
	    'gds read ../../layout/pwcdc_reset.gds' \
	    'load pwcdc_reset' \
	    'readspice ../../../cells/pwcdc_reset.spice' \
	    'extract all' \
	    'ext2spice hierarchy off' \
	    'ext2spice subcircuit top on' \
	    'ext2spice cthresh 0' \
	    'ext2spice -o pwcdc_reset.spice' \
	    'quit -noprompt' | magic -dnull -noconsole -rcfile $(MAGICRC) > extract.log 2>&1
	grep -qx ".subckt pwcdc_reset VDD VSS VO1 VO2 DTH0 DTH1 DTH2 RST" build/holds/extract/pwcdc_reset.spice
	awk 'NR == FNR { if ($$1 ~ /^X/ && /nfet_01v8 / && / w=10 l=10( |$$)/) { hold = $$3; found++ }; next } \
	     FNR == 1 && found != 1 { print "hold capacitor found " found + 0 " times" > "/dev/stderr"; exit 1 } \
	     { sub(/ \*\*FLOATING$$/, ""); for (field = 1; field <= NF; field++) if ($$field == hold) $$field = "hold"; print }' \
	    build/holds/extract/pwcdc_reset.spice build/holds/extract/pwcdc_reset.spice > $@.part
	mv $@.part $@

# A corner that fails does not stop the others, so that every corner's
# figures are printed, and the target fails at the end.
holds: $(HOLD_NETLIST)
	@status=0; \
	for corner in $(HOLD_CORNERS); do \
	    echo "== hold bench $$corner"; \
	    mkdir -p build/holds/$$corner; \
	    echo ".lib $(CURDIR)/benches/blocks/corners.lib $$corner" > build/holds/$$corner/corner.spice; \
	    (cd build/holds/$$corner && ngspice -b $(CURDIR)/benches/blocks/hold.sp > hold.log 2>&1) || \
	        { status=1; echo "hold bench $$corner failed, see build/holds/$$corner/hold.log"; }; \
	    grep -E "^[a-z_0-9]+ = " build/holds/$$corner/hold.log; \
	done; \
	exit $$status

# Record run: trigger edge jitter from a seeded input noise against the noise
# band the noise bench uses.
jitter:
	$(PYTHON) -m pwcdc.jitter

# Record run: reading noise of the typical model against counter resolution
# and a hold dither
dither:
	$(PYTHON) -m pwcdc.dither

# Record run: worst reading of the typical model against the counter clock,
# with its curve for the datasheet
CLOCK_TABLE := build/clock/clock_reading.csv

clock: deps
	$(PYTHON) -m pwcdc.clock $(CLOCK_TABLE)
	$(PYTHON) doc/plot_clock.py $(CLOCK_TABLE) doc/clock_reading.png

# Document plots from the last whole sign-off run
plots:
	$(PYTHON) doc/plot_sweep.py build/signoff/pwcdc/spec/sweep/tt
	$(PYTHON) doc/plot_trim.py build/signoff/pwcdc/spec/trim
	$(PYTHON) doc/plot_startup.py build/signoff/pwcdc/spec/startup/ss_cold
	$(PYTHON) doc/plot_reading_noise.py

# ----------------------------------------------------------------------------
# Crossings beyond the locked corners, outside CI
# ----------------------------------------------------------------------------
# Each is a locked corner with its supply or temperature moved, and runs the
# period and start-up benches and a three-point sweep of the whole macro.
CROSSINGS      := ff_hot_low_supply ss_cold_low_rc ff_cold_high_rc
CROSSING_CORES ?= 2
AT_ff_hot_low_supply := --corner ff_hot --at vdd=1.71 --at vddd=1.89
AT_ss_cold_low_rc    := --corner ss_hot --at temp=-40
AT_ff_cold_high_rc   := --corner ff_hot --at temp=-40

.PHONY: crossings
crossings: cells deps
	@status=0; \
	$(foreach name,$(CROSSINGS), \
	echo "== crossing $(name)"; \
	signoff sim signoff/pwcdc.toml period startup $(AT_$(name)) -j $(CROSSING_CORES) \
	    --out build/signoff/crossing_$(name) || status=1; \
	signoff sim signoff/pwcdc.toml sweep $(AT_$(name)) --at points=3 -j $(CROSSING_CORES) \
	    --out build/signoff/crossing_$(name)_sweep || status=1;) \
	exit $$status

# ----------------------------------------------------------------------------
# Layouts from the kit's device generators
# ----------------------------------------------------------------------------
# Each drawn block is one script, layout/CELL.tcl, which sources the shared
# row placer and router (layout/rows.tcl, layout/route.tcl) and writes its
# GDS and .mag files under build/layout. The macro, pwcdc_core, comes last:
# it places the blocks, writes its GDS and LEF, and the extraction of its own
# wiring that the macro benches include (build/layout/pwcdc_core_wired.spice).
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := pwcdc_frontend pwcdc_bias pwcdc_reset pwcdc_core

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	    $(MAKE) --no-print-directory layout-cell CELL=$$cell || exit 1; \
	done

# One cell: make layout-cell CELL=pwcdc_bias
layout-cell:
	@mkdir -p build/layout
	@rm -f build/layout/$(CELL).gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(CELL).tcl < /dev/null > build/layout/$(CELL).log 2>&1
	@grep "^$(CELL):" build/layout/$(CELL).log
	@test -s build/layout/$(CELL).gds

# Pictures of every drawn cell for the documents
layout-png: layout
	@for cell in $(LAYOUT_CELLS); do \
	    $${PYTHON_EXE:-$(PYTHON)} doc/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png \
	        $$(if [ $$cell = pwcdc_core ]; then echo 600; else echo 900; fi) || exit 1; \
	done
