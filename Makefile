# Irisum build and checks

CONFIG := signoff/irisum.toml
CORNER ?= tt
BENCH ?= dc
PYTHON ?= python3

.PHONY: all netlist cosim force-edges rebuilt layout layout-picture datasheet-plots test rtl sim signoff lock crossings g-drift bitstream-check bitstream-references bitstream-compare ready-edges clean flow-wake flow-sinc2

all: netlist test

# Synthesise the wake-up logic and write its kit-cell netlist
netlist:
	TMPDIR=/tmp yosys -q -c flow/wake_synth.tcl
	tclsh flow/wake_spice.tcl build/wake/irisum_wake.json spice/irisum_wake.spice

# Compile the gate-level wake-up logic for d_cosim in the long decks
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

cosim: build/wake/irisum_wake_cosim.vvp build/wake/irisum_wake_cosim3.vvp

build/wake/irisum_wake.v: rtl/irisum_wake.sv flow/wake_synth.tcl
	TMPDIR=/tmp yosys -q -c flow/wake_synth.tcl

COSIM_SOURCES := benches/wake_cosim.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v build/wake/irisum_wake.v

build/wake/irisum_wake_cosim.vvp: benches/wake_cosim.v build/wake/irisum_wake.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.3 -s irisum_wake_cosim -o $@ $(COSIM_SOURCES) \
	  2> build/wake/cosim_compile.log || { cat build/wake/cosim_compile.log; exit 1; }

build/wake/irisum_wake_cosim3.vvp: benches/wake_cosim.v build/wake/irisum_wake.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.3 -s irisum_wake_cosim -P irisum_wake_cosim.COPIES=3 -o $@ \
	  $(COSIM_SOURCES) 2> build/wake/cosim3_compile.log || { cat build/wake/cosim3_compile.log; exit 1; }

# Write the PWL sources of the forced time points (benches/force_edges*.inc)
force-edges:
	$(PYTHON) scripts/force_edges.py

# Rebuild the committed netlist and fail if it differs
rebuilt: netlist
	git diff --exit-code -- spice/irisum_wake.spice

# Draw OTA1 and the first integrator with Magic from their Tcl scripts
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/irisum_int1.gds

build/layout/irisum_ota1.gds: layout/irisum_ota1.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/irisum_ota1.tcl < /dev/null

build/layout/irisum_int1.gds: layout/irisum_int1.tcl build/layout/irisum_ota1.gds
	cd build/layout && $(MAGIC) ../../layout/irisum_int1.tcl < /dev/null

# Redraw the committed picture of the drawn core with KLayout
layout-picture: build/layout/irisum_int1.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/irisum_int1_layout.png

# Redraw the datasheet's plots from the typical corner of the last `make signoff`
RUN_DIR ?= build/signoff/irisum/spec

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py spectrum $(RUN_DIR)/model_sndr/tt/model_tone.txt doc/model_spectrum.png
	$(PYTHON) scripts/datasheet_plots.py dc $(RUN_DIR)/model_sndr/tt/model_params.txt doc/dc_transfer.png
	$(PYTHON) scripts/datasheet_plots.py wake $(RUN_DIR)/wake/tt/wake.txt doc/wake_sequence.png

# Measurement and model tests
test:
	$(PYTHON) -m pytest -v tests

# Self-checking RTL bench of the wake-up logic
rtl:
	$(MAKE) -C tests/rtl wake wake_gl sinc2

# One bench at one corner while designing
sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every check of the specification
signoff: cosim
	signoff run $(CONFIG)

# 6000 cycles of irisum_int1 at ff_hot, G's common mode every 500 cycles (about 2 h)
g-drift:
	mkdir -p build
	signoff sim $(CONFIG) g_drift --corner ff_hot --out build/g_drift > build/g_drift.log 2>&1; status=$$?; cat build/g_drift.log; exit $$status

# Each block's shortest bench at the crossed corners, outside CI (about an hour on two cores)
crossings: cosim
	mkdir -p build
	scripts/crossings.sh > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# The whole-circuit decks' counts of ones, READY edges and DOUT windows against
# the same decks at reltol 1e-4 and trtol 1 without KLU and device bypass, in
# both loop orders, outside CI. The references take hours: each runs on its
# own core at nice 10, so that other work on the machine goes first.
BITSTREAM_DIR := build/bitstream
BITSTREAM_JOBS ?= 6
DC_RUNS := tt_vdiff_0.8 tt_vdiff_-0.5 ss_cold_vdiff_0.8 ss_cold_vdiff_-0.5
ORDER3_RUNS := tt_vdiff_0.7 ss_cold_vdiff_0.7
FAST_OPTION := .option method=gear reltol=1e-3 trtol=3 klu bypass=1
REFERENCE_OPTION := .option method=gear reltol=1e-4 trtol=1

bitstream-check: cosim
	rm -rf $(BITSTREAM_DIR)
	mkdir -p $(BITSTREAM_DIR)/reference
	signoff sim $(CONFIG) dc_deck --corner tt,ss_cold --at vdiff=0.8,-0.5 -j 4 --out $(BITSTREAM_DIR)/fast_dc; \
	  echo "signoff sim dc_deck exit $$?"
	signoff sim $(CONFIG) order3_deck --corner tt,ss_cold --at vdiff=0.7 -j 2 --out $(BITSTREAM_DIR)/fast_order3; \
	  echo "signoff sim order3_deck exit $$?"
	$(MAKE) -s bitstream-references
	$(MAKE) -s bitstream-compare

# Write each reference deck from its fast deck, then run them
bitstream-references:
	for bench in dc order3; do \
	  runs="$(DC_RUNS)"; [ $$bench = order3 ] && runs="$(ORDER3_RUNS)"; \
	  for run in $$runs; do \
	    fast=$(BITSTREAM_DIR)/fast_$$bench/spec/$${bench}_deck/$$run; reference=$(BITSTREAM_DIR)/reference/$${bench}_$$run; \
	    mkdir -p $$reference; \
	    cp -P $$fast/cells.spice $$fast/cosim* $$reference/ || exit 1; \
	    sed -e 's/^$(FAST_OPTION)$$/$(REFERENCE_OPTION)/' -e '/^set xtrtol=/d' $$fast/run.sp > $$reference/run.sp; \
	    grep -qxF '$(REFERENCE_OPTION)' $$reference/run.sp || { echo "$$run: no fast .option line to replace"; exit 1; }; \
	    ! grep -q '^set xtrtol=' $$reference/run.sp || { echo "$$run: xtrtol left in the reference"; exit 1; }; \
	  done; \
	done
	ls $(BITSTREAM_DIR)/reference | xargs -P $(BITSTREAM_JOBS) -I RUN sh -c \
	  'echo "reference RUN started"; cd $(BITSTREAM_DIR)/reference/RUN && nice -n 10 ngspice -b run.sp > run.log 2>&1 \
	  && echo "reference RUN done" || echo "reference RUN: ngspice failed"'

# Compare each fast run with its reference
bitstream-compare:
	status=0; \
	for bench in dc order3; do \
	  runs="$(DC_RUNS)"; [ $$bench = order3 ] && runs="$(ORDER3_RUNS)"; \
	  for run in $$runs; do \
	    echo "== $$bench $$run"; \
	    $(PYTHON) scripts/irisum_measure.py compare $(BITSTREAM_DIR)/fast_$$bench/spec/$${bench}_deck/$$run/$$bench.txt \
	      $(BITSTREAM_DIR)/reference/$${bench}_$$run/$$bench.txt || status=1; \
	  done; \
	done; \
	if [ $$status = 0 ]; then echo "counts within 1, READY at edge 8 and DOUT in its window at every point"; \
	else echo "counts apart, READY off its edge, DOUT outside its window, or runs missing"; fi; \
	exit $$status

# READY's edge in the dc deck's first 14 cycles at 21 inputs over +-0.8 FS and
# three corners, outside CI (about 30 minutes on six cores)
EDGES_DIR := build/ready_edges
EDGES_JOBS ?= 6
EDGES_INPUTS := -0.8,-0.72,-0.64,-0.56,-0.48,-0.4,-0.32,-0.24,-0.16,-0.08,0,0.08,0.16,0.24,0.32,0.4,0.48,0.56,0.64,0.72,0.8

ready-edges: cosim
	rm -rf $(EDGES_DIR)
	mkdir -p build
	signoff sim $(CONFIG) dc_deck --corner tt,ss_cold,ff_hot --at vdiff=$(EDGES_INPUTS) --at cycles=14 \
	  -j $(EDGES_JOBS) --out $(EDGES_DIR) > build/ready_edges.log 2>&1; echo "signoff sim exit $$?" >> build/ready_edges.log
	cat build/ready_edges.log
	$(PYTHON) scripts/irisum_measure.py edge-table $(EDGES_DIR)/spec/dc_deck > build/ready_edges.txt; \
	  status=$$?; cat build/ready_edges.txt; exit $$status

# Route the wake-up logic with the OpenROAD flow and print its figures
flow-wake:
	flow/irisum_flow.sh irisum_wake

# Route the decimator, and fail on any violation or negative slack
flow-sinc2:
	flow/irisum_flow.sh irisum_sinc2 --strict

lock:
	signoff lock

clean:
	rm -rf build
