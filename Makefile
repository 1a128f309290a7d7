# Irisum build and checks

CONFIG := signoff/irisum.toml
CORNER ?= tt
BENCH ?= dc
PYTHON ?= python3

.PHONY: all netlist rebuilt layout layout-picture datasheet-plots test rtl sim signoff lock crossings g-drift bitstream-check ready-edges clean flow-wake flow-sinc2

all: netlist test

# Synthesise the wake-up logic and write its kit-cell netlist
netlist:
	TMPDIR=/tmp yosys -q -c flow/wake_synth.tcl
	tclsh flow/wake_spice.tcl build/wake/irisum_wake.json spice/irisum_wake.spice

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
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every check of the specification
signoff:
	signoff run $(CONFIG)

# 6000 cycles of irisum_int1 at ff_hot, G's common mode every 500 cycles (about 2 h)
g-drift:
	mkdir -p build
	signoff sim $(CONFIG) g_drift --corner ff_hot --out build/g_drift > build/g_drift.log 2>&1; status=$$?; cat build/g_drift.log; exit $$status

# Each block's shortest bench at the crossed corners, outside CI (about an hour on two cores)
crossings:
	mkdir -p build
	scripts/crossings.sh > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# The dc deck's counts of ones and READY edges against the same deck at reltol
# 1e-4 without device bypass, outside CI (about 2.5 h on four cores)
BITSTREAM_DIR := build/bitstream
BITSTREAM_RUNS := tt_vdiff_0.8 tt_vdiff_-0.5 ss_cold_vdiff_0.8 ss_cold_vdiff_-0.5
FAST_OPTION := .option method=gear reltol=1e-3 trtol=1 klu bypass=1
REFERENCE_OPTION := .option method=gear reltol=1e-4 trtol=1 klu

bitstream-check:
	rm -rf $(BITSTREAM_DIR)
	mkdir -p $(BITSTREAM_DIR)/reference
	signoff sim $(CONFIG) dc_deck --corner tt,ss_cold --at vdiff=0.8,-0.5 -j 4 --out $(BITSTREAM_DIR)/fast; \
	  echo "signoff sim exit $$?"
	for run in $(BITSTREAM_RUNS); do \
	  fast=$(BITSTREAM_DIR)/fast/spec/dc_deck/$$run; reference=$(BITSTREAM_DIR)/reference/$$run; \
	  mkdir -p $$reference; \
	  cp $$fast/cells.spice $(BITSTREAM_DIR)/fast/spice/.spiceinit $$reference/; \
	  sed -e 's/^$(FAST_OPTION)$$/$(REFERENCE_OPTION)/' $$fast/run.sp > $$reference/run.sp; \
	  grep -qxF '$(REFERENCE_OPTION)' $$reference/run.sp || { echo "$$run: no fast .option line to replace"; exit 1; }; \
	done
	printf '%s\n' $(BITSTREAM_RUNS) | xargs -P 4 -I RUN sh -c \
	  'echo "reference RUN"; cd $(BITSTREAM_DIR)/reference/RUN && ngspice -b run.sp > run.log 2>&1 || echo "reference RUN: ngspice failed"'
	status=0; \
	for run in $(BITSTREAM_RUNS); do \
	  echo "== $$run"; \
	  $(PYTHON) scripts/irisum_measure.py compare $(BITSTREAM_DIR)/fast/spec/dc_deck/$$run/dc.txt \
	    $(BITSTREAM_DIR)/reference/$$run/dc.txt || status=1; \
	done; \
	if [ $$status = 0 ]; then echo "counts within 1 and READY at edge 8 at every point"; else echo "counts apart, READY off its edge, or runs missing"; fi; \
	exit $$status

# READY's edge in the dc deck's first 14 cycles at 21 inputs over +-0.8 FS and
# three corners, outside CI (about 30 minutes on six cores)
EDGES_DIR := build/ready_edges
EDGES_JOBS ?= 6
EDGES_INPUTS := -0.8,-0.72,-0.64,-0.56,-0.48,-0.4,-0.32,-0.24,-0.16,-0.08,0,0.08,0.16,0.24,0.32,0.4,0.48,0.56,0.64,0.72,0.8

ready-edges:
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
