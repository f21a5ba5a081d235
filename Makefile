# ============================================================================
# Makefile  --  kerf-lna builds, benches and tests
# ============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall

BUILD    := build

.DEFAULT_GOAL := help
.PHONY: help typical test all rtl logic clean

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

help: ## list the targets
	@awk -F':.*## ' '/^[a-z][a-z_-]*:.*## / {printf "  %-14s %s\n", $$1, $$2}' $(MAKEFILE_LIST)

typical: ## set up, then run every bench once at tt
	bash tools/kerf.sh typical

test: ## set up, then pytest, the logic testbench and signoff run on every configuration
	bash tools/kerf.sh test

# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

all: rtl $(BUILD)/lna_wake_tb.vvp ## build everything that the benches need

# sequencer for d_cosim
# ivlng takes the first root module as the device, so -s keeps lna_wake alone.
rtl: $(BUILD)/lna_wake.vvp ## compile lna_wake for d_cosim

$(BUILD)/lna_wake.vvp: rtl/lna_wake.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s lna_wake -o $@ $<

# sequencer testbench
logic: $(BUILD)/lna_wake_tb.vvp ## run the sequencer testbench and reset test in Icarus
	$(VVP) -n $<

$(BUILD)/lna_wake_tb.vvp: tb/lna_wake_tb.sv rtl/lna_wake.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s lna_wake_tb -o $@ $^

$(BUILD):
	mkdir -p $@

clean: ## remove what the builds made
	rm -f $(BUILD)/lna_wake.vvp $(BUILD)/lna_wake_tb.vvp

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------

# VIEW is schematic, extracted or both; extracted fails until the core is drawn
VIEW   ?= both
PYTHON ?= python3

.PHONY: crossings mismatch-hot

crossings: ## ac, noise and sp at the crossings outside CI (VIEW=schematic|extracted|both)
	$(PYTHON) tools/crossings.py crossings --view $(VIEW)

mismatch-hot: ## the ten mismatch samples of the noise bench at ss_hot (VIEW as above)
	$(PYTHON) tools/crossings.py mismatch-hot --view $(VIEW)
