# Irisum build and checks

CONFIG := signoff/irisum.toml
CORNER ?= tt
BENCH ?= dc
PYTHON ?= python3

.PHONY: all netlist rebuilt test rtl sim signoff lock g-drift clean

all: netlist test

# Synthesise the wake-up logic and write its kit-cell netlist
netlist:
	TMPDIR=/tmp yosys -q -c flow/wake_synth.tcl
	tclsh flow/wake_spice.tcl build/wake/irisum_wake.json spice/irisum_wake.spice

# Rebuild the committed netlist and fail if it differs
rebuilt: netlist
	git diff --exit-code -- spice/irisum_wake.spice

# Measurement and model tests
test:
	$(PYTHON) -m pytest -v tests

# Self-checking RTL bench of the wake-up logic
rtl:
	$(MAKE) -C tests/rtl wake wake_gl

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

lock:
	signoff lock

clean:
	rm -rf build
