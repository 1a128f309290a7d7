# Irisum build and checks

CONFIG := signoff/irisum.toml
CORNER ?= tt
BENCH ?= dc
PYTHON ?= python3

.PHONY: all netlist rebuilt test rtl sim signoff lock g-drift clean

all: netlist test

# Synthesise the wake-up logic and write its kit-cell netlist
netlist:
	$(MAKE) -C flow netlist

# Rebuild the committed netlist and fail if it differs
rebuilt: netlist
	git diff --exit-code -- spice/irisum_wake.spice

# Measurement and model tests
test:
	$(PYTHON) -m pytest -v tests

# Self-checking RTL bench of the wake-up logic
rtl:
	$(MAKE) -C flow rtl

# One bench at one corner while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every check of the specification
signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
