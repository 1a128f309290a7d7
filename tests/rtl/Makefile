# Irisum wake-up sequencer tests

ROOT := ../..
BUILD := $(ROOT)/build/rtl
IVERILOG ?= iverilog
VVP ?= vvp
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all wake wake_gl clean

all: wake

# Run the testbench on the RTL
wake: $(BUILD)/irisum_wake_tb.vvp
	$(VVP) -n $<

$(BUILD)/irisum_wake_tb.vvp: $(ROOT)/rtl/irisum_wake.sv irisum_wake_tb.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s irisum_wake_tb $^

# Run it again on the synthesised netlist with the kit's functional models
wake_gl: $(BUILD)/irisum_wake_gl_tb.vvp
	$(VVP) -n $<

$(ROOT)/build/wake/irisum_wake.v: $(ROOT)/rtl/irisum_wake.sv $(ROOT)/flow/wake_synth.tcl
	cd $(ROOT) && TMPDIR=/tmp yosys -q -c flow/wake_synth.tcl

$(BUILD)/irisum_wake_gl_tb.vvp: $(ROOT)/build/wake/irisum_wake.v irisum_wake_tb.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ -s irisum_wake_tb \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^ 2> $(BUILD)/gl_compile.log

clean:
	rm -rf $(BUILD)
