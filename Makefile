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
# Runs outside CI
# ----------------------------------------------------------------------------

# VIEW is schematic, extracted or both; extracted fails until the core is drawn
VIEW   ?= both
PYTHON ?= python3

.PHONY: crossings mismatch-hot

crossings:
	$(PYTHON) tools/crossings.py crossings --view $(VIEW)

mismatch-hot:
	$(PYTHON) tools/crossings.py mismatch-hot --view $(VIEW)
