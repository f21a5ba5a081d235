# ============================================================================
# Makefile  --  kerf-lna builds and logic testbench
# ============================================================================

IVERILOG ?= /usr/local/bin/iverilog
VVP      ?= /usr/local/bin/vvp
IVFLAGS  := -g2012 -Wall

BUILD    := build

.PHONY: all rtl logic clean

all: rtl $(BUILD)/lna_wake_tb.vvp

# sequencer for d_cosim
# ivlng takes the first root module as the device, so -s keeps lna_wake alone.
rtl: $(BUILD)/lna_wake.vvp

$(BUILD)/lna_wake.vvp: rtl/lna_wake.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s lna_wake -o $@ $<

# sequencer testbench
logic: $(BUILD)/lna_wake_tb.vvp
	$(VVP) -n $<

$(BUILD)/lna_wake_tb.vvp: tb/lna_wake_tb.sv rtl/lna_wake.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s lna_wake_tb -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/lna_wake.vvp $(BUILD)/lna_wake_tb.vvp

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: $(BUILD)/gds/lna_core.gds

$(BUILD)/gds/lna_core.gds: layout/lna_core.py | $(BUILD)/gds
	$(PYTHON_EXE) layout/lna_core.py $@

# the plot is committed, so it is made on request only
layout-plot: $(BUILD)/gds/lna_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/plots/lna_core_layout.png 1600

$(BUILD)/gds:
	mkdir -p $@
