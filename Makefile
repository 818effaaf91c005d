# rhizo-therm

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
CONFIG := signoff/tsense.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all rtl layout test check signoff pending convert mismatch crossings pictures plots fit flow clean

DRAWN := tsense_leak tsense_range tsense_precharge tsense_mirror tsense_gate_mux tsense_comparator
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: rtl layout

# Build the controller image for d_cosim
rtl:
	$(MAKE) -C rtl cosim

# Draw each cell from its Magic script into build/layout/CELL.gds
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -f $@ || { tail -20 build/layout/$*/magic.log; exit 1; }

# Run the project's own tests; the controller's testbench runs inside the sign-off as ctrl_bench
test: rtl
	$(PYTHON) -m pytest -q tests

# Print the open items, then run the whole sign-off
pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending || echo "none"

# Run the whole sign-off of each drawn cell, then of the sensor
CELL_CONFIGS := $(DRAWN:%=signoff/%.toml)

signoff: rtl layout
	@status=0; for config in $(CELL_CONFIGS) $(CONFIG); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# CI runs the README's first command, make convert, before the sign-off
check: test convert pending signoff

# Convert at the typical corner with the controller in the loop, then summarise the 27 C run
CONVERT_OUT := build/convert

convert: rtl layout
	$(SIGNOFF) sim $(CONFIG) sensor --corner tt --out $(CONVERT_OUT)
	$(PYTHON) scripts/convert_summary.py $(CONVERT_OUT)/spec/sensor/tt

# Record the untrimmed reading over 100 fixed-seed mismatch samples at tt, on the extracted cells
MISMATCH_SAMPLES := 100
JOBS ?= $(shell nproc)

mismatch: rtl layout
	mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) spread --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) | tee build/mismatch/spread.log
	$(PYTHON) scripts/mismatch_summary.py build/signoff/tsense.sim.spread/spec/spread $(MISMATCH_SAMPLES) | tee build/mismatch/summary.txt

# Run each drawn cell's shortest bench at the crossings of the ranges, on its extraction
crossings: layout
	$(PYTHON) scripts/crossings.py | tee build/crossings.log

# Draw the small pictures of the drawn cells in doc/img (committed)
pictures: layout
	mkdir -p doc/img
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/img/$$cell.png || exit 1; done

# Draw the datasheet plots in doc/img (committed) from a sign-off run, with matplotlib from its own venv
VENV := build/venv
PLOT_SPEC ?= build/signoff/tsense/spec
PLOT_OUT ?= doc/img

$(VENV)/matplotlib.stamp:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q matplotlib
	touch $@

plots: $(VENV)/matplotlib.stamp
	$(VENV)/bin/python scripts/datasheet_plots.py $(PLOT_SPEC) --out $(PLOT_OUT)

# Refit the readout curve from typical-corner runs of the core
fit:
	$(PYTHON) scripts/fit_readout.py

# Take the controller through the stock OpenROAD flow into build/flow
flow:
	flow/run_flow.sh

clean:
	rm -rf build
