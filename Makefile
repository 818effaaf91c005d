# rhizo-therm

SIGNOFF ?= signoff
CONFIG := signoff/tsense.toml
PYTHON ?= python3

.PHONY: all rtl test check signoff pending convert fit clean

all: rtl

# Build the controller image for d_cosim
rtl:
	$(MAKE) -C rtl cosim

# Run the project's own tests; the controller's testbench runs inside the sign-off as ctrl_bench
test: rtl
	$(PYTHON) -m pytest -q tests

# Print the open items, then run the whole sign-off
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

check: test pending signoff

# Convert once at the typical corner with the controller in the loop
convert: rtl
	$(SIGNOFF) sim $(CONFIG) sensor --corner tt

# Refit the readout curve from typical-corner runs of the core
fit:
	$(PYTHON) scripts/fit_readout.py

clean:
	rm -rf build
