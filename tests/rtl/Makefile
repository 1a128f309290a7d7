# Irisum logic tests

ROOT := ../..
BUILD := $(ROOT)/build/rtl
IVERILOG ?= iverilog
VVP ?= vvp
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MODEL := $(ROOT)/model/irisum_mod.sv

.PHONY: all wake wake_figures wake_gl sinc2 clean

all: wake sinc2

# Run a wake bench into its log and fail unless it ran to its summary
define run_wake_bench
	{ $(VVP) -n $<; echo "vvp exit $$?"; } 2>&1 | tee $(BUILD)/$@.log
	@grep -qx 'vvp exit 0' $(BUILD)/$@.log || { echo "$@: vvp failed"; exit 1; }
	@grep -Eqx 'failures = [0-9]+' $(BUILD)/$@.log || { echo "$@: no failure count"; exit 1; }
	@grep -Eqx 'unknown_outputs = [0-9]+' $(BUILD)/$@.log || { echo "$@: no unknown-output count"; exit 1; }
endef

# Then fail on any failure or unknown output
define check_wake_bench
	@grep -qx 'failures = 0' $(BUILD)/$@.log || { echo "$@: failures"; exit 1; }
	@grep -qx 'unknown_outputs = 0' $(BUILD)/$@.log || { echo "$@: unknown outputs"; exit 1; }
endef

# Run the testbench on the RTL and the loop model
wake: $(BUILD)/irisum_wake_tb.vvp
	$(run_wake_bench)
	$(check_wake_bench)

# The same run for the wake_rtl bench, which judges the counts itself
wake_figures: $(BUILD)/irisum_wake_tb.vvp
	$(run_wake_bench)

$(BUILD)/irisum_wake_tb.vvp: $(ROOT)/rtl/irisum_wake.sv $(MODEL) irisum_wake_tb.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s irisum_wake_tb $^

# Run it again on the synthesised netlist with the kit's functional models
wake_gl: $(BUILD)/irisum_wake_gl_tb.vvp
	$(run_wake_bench)
	$(check_wake_bench)

$(ROOT)/build/wake/irisum_wake.v: $(ROOT)/rtl/irisum_wake.sv $(ROOT)/flow/wake_synth.tcl
	cd $(ROOT) && TMPDIR=/tmp yosys -q -c flow/wake_synth.tcl

$(BUILD)/irisum_wake_gl_tb.vvp: $(ROOT)/build/wake/irisum_wake.v $(MODEL) irisum_wake_tb.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ -s irisum_wake_tb \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^ 2> $(BUILD)/gl_compile.log

# Sinc-squared decimator streams from the loop model with ideal parameters,
# written by the command in SINC2_STREAM_COMMAND with the options in
# SINC2_INPUT. Give paths relative to tests/rtl or absolute.
PYTHON ?= python3
SINC2_SCRIPT := $(ROOT)/scripts/irisum_sinc2.py
SINC2_BITS ?= 65536
SINC2_TONE_BIN ?= $(shell expr $(SINC2_BITS) / 1024)
SINC2_TONE_STREAM ?= $(BUILD)/sinc2_tone_$(SINC2_BITS).txt
SINC2_DC_STREAM ?= $(BUILD)/sinc2_dc_$(SINC2_BITS).txt
SINC2_STREAM_COMMAND ?= $(PYTHON) $(ROOT)/model/irisum_model.py stream --folder $(BUILD)/model --out $@ --cycles $(SINC2_BITS) $(SINC2_INPUT)
SINC2_WORDS := $(BUILD)/sinc2_tone.words
SINC2_LOG := $(BUILD)/sinc2.log

# Tone of -6 dBFS at 500 Hz, and DC at -0.3 of full scale
$(SINC2_TONE_STREAM): SINC2_INPUT = --tone --amplitude 0.5 --bin $(SINC2_TONE_BIN)
$(SINC2_DC_STREAM): SINC2_INPUT = --u -0.3

$(SINC2_TONE_STREAM) $(SINC2_DC_STREAM): $(MODEL) $(ROOT)/model/irisum_mod_tb.sv $(ROOT)/model/irisum_model.py
	mkdir -p $(dir $@)
	$(SINC2_STREAM_COMMAND)

# Write the reference words on every run, then fail on any failure or unknown output
sinc2: $(BUILD)/irisum_sinc2_tb.vvp $(SINC2_TONE_STREAM) $(SINC2_DC_STREAM)
	$(PYTHON) $(SINC2_SCRIPT) words $(SINC2_TONE_STREAM) $(SINC2_WORDS)
	{ $(VVP) -n $< +tone_stream=$(SINC2_TONE_STREAM) +tone_words=$(SINC2_WORDS) \
	    +dc_stream=$(SINC2_DC_STREAM); echo "vvp exit $$?"; } 2>&1 | tee $(SINC2_LOG)
	@grep -qx 'vvp exit 0' $(SINC2_LOG) || { echo "sinc2: vvp failed"; exit 1; }
	@grep -qx 'failures = 0' $(SINC2_LOG) || { echo "sinc2: failures or no summary"; exit 1; }
	@grep -qx 'unknown_outputs = 0' $(SINC2_LOG) || { echo "sinc2: unknown outputs or no summary"; exit 1; }
	@grep -Eqx 'words = [1-9][0-9]*' $(SINC2_LOG) || { echo "sinc2: no word compared"; exit 1; }

$(BUILD)/irisum_sinc2_tb.vvp: $(ROOT)/rtl/irisum_sinc2.sv irisum_sinc2_tb.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s irisum_sinc2_tb $^

clean:
	rm -rf $(BUILD)
