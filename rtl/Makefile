# Controller build and tests

ROOT := ..
BUILD := $(ROOT)/build/rtl
COSIM_CLOCK_HZ ?= 100000

CTRL_SOURCES := tsense_ctrl.sv
COSIM_SOURCES := $(CTRL_SOURCES) tsense_ctrl_cosim.sv

.PHONY: all cosim cosim-smoke ctrl-test lint clean

all: cosim

# Compile the d_cosim image that ngspice loads through ivlng
cosim: $(BUILD)/tsense_ctrl_cosim.vvp $(BUILD)/tsense_ctrl_cosim.so

# Build the Verilator library for d_cosim; vlnggen takes .v names only
$(BUILD)/tsense_ctrl_cosim.so: $(COSIM_SOURCES) | $(BUILD)
	rm -rf $(BUILD)/verilator && mkdir -p $(BUILD)/verilator
	cp tsense_ctrl_cosim.sv $(BUILD)/verilator/tsense_ctrl_cosim.v
	cp tsense_ctrl.sv $(BUILD)/verilator/tsense_ctrl.v
	cd $(BUILD)/verilator && ngspice vlnggen tsense_ctrl_cosim.v tsense_ctrl.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/verilator/tsense_ctrl_cosim.so || { cat $(BUILD)/verilator/vlnggen.log; exit 1; }
	cp $(BUILD)/verilator/tsense_ctrl_cosim.so $@

$(BUILD)/tsense_ctrl_cosim.vvp: $(COSIM_SOURCES) | $(BUILD)
	iverilog -g2012 -Wall -s tsense_ctrl_cosim \
	  -P tsense_ctrl_cosim.CLOCK_HZ=$(COSIM_CLOCK_HZ) -o $@ $(COSIM_SOURCES)

$(BUILD):
	mkdir -p $@

# Run the controller for 1 s in ngspice and require every error count to be zero
cosim-smoke: cosim
	cd $(ROOT) && ngspice -b tests/cases/ctrl_cosim_smoke.sp > build/rtl/ctrl_cosim_smoke.log 2>&1
	grep -E '^[a-z_]+ = ' $(BUILD)/ctrl_cosim_smoke.log
	test $$(grep -c -E '^(count_errors|step_errors|flag_errors|measure_failures) = 0$$' \
	  $(BUILD)/ctrl_cosim_smoke.log) -eq 4

# Run the self-checking testbench at 32 MHz and 100 kHz
ctrl-test:
	python3 $(ROOT)/tests/ctrl/run_ctrl_tests.py --strict

# Read the controller as synthesis does, and lint it
lint: | $(BUILD)
	yosys -q -l $(BUILD)/read_slang.log \
	  -p 'read_slang $(CTRL_SOURCES); synth -top tsense_ctrl; check -assert'
	verilator --lint-only -Wall $(CTRL_SOURCES)
	verilator --lint-only -Wall -GCLOCK_HZ=100000 $(CTRL_SOURCES)

clean:
	rm -rf $(BUILD) $(ROOT)/build/ctrl_test
