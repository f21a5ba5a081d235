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

all: rtl $(BUILD)/lna_wake_tb.vvp extracted macro filled model ## build everything that the benches and checks need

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
	rm -f $(BUILD)/lna_wake.vvp $(BUILD)/lna_wake_tb.vvp $(BUILD)/model/kerf_lna.osdi

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3
PYTHON     ?= python3

LEAVES := lna_core lna_bias lna_ctrl

.PHONY: layout layout-plot extracted

layout: $(LEAVES:%=$(BUILD)/gds/%.gds) ## draw the three leaves from the kit's PCells and cells

$(BUILD)/gds/%.gds: layout/%.py layout/shapes.py cells/%.spice | $(BUILD)/gds
	$(PYTHON_EXE) $< $@

# the plot is committed, so it is made on request only
layout-plot: $(BUILD)/gds/lna_core.gds ## redraw doc/plots/lna_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py $< doc/plots/lna_core_layout.png 1600

$(BUILD)/gds:
	mkdir -p $@

# The main configuration simulates each leaf from this netlist, in which
# Magic's separate fingers are joined again (tools/merge_fingers.py).
extracted: $(LEAVES:%=$(BUILD)/extracted/%_joined.spice) ## extract the three leaves and join their fingers

$(BUILD)/extracted/lna_core_joined.spice: cells/lna_match.spice cells/lna_cancel.spice

$(BUILD)/extracted/%_joined.spice: $(BUILD)/gds/%.gds tools/merge_fingers.py cells/%.spice
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------

.PHONY: macro macro-plot macro-pins antenna wide-space filled density

macro: $(BUILD)/gds/kerf_lna.gds $(BUILD)/lef/kerf_lna.lef ## place and wire the leaves, write the LEF abstract

$(BUILD)/gds/kerf_lna.gds: layout/kerf_lna.py layout/shapes.py $(LEAVES:%=$(BUILD)/gds/%.gds)
	$(PYTHON_EXE) layout/kerf_lna.py $@

$(BUILD)/lef/kerf_lna.lef: $(BUILD)/gds/kerf_lna.gds layout/kerf_lna_lef.py | $(BUILD)/lef
	$(PYTHON_EXE) layout/kerf_lna_lef.py $< kerf_lna $@

# the pin table is committed, so it is made on request only
macro-pins: $(BUILD)/gds/kerf_lna.gds ## redraw doc/macro_pins.rst, the datasheet's pin table
	$(PYTHON_EXE) layout/kerf_lna_lef.py $< kerf_lna $(BUILD)/lef/kerf_lna.lef doc/macro_pins.rst

# the plot is committed, so it is made on request only
macro-plot: $(BUILD)/gds/kerf_lna.gds ## redraw doc/plots/kerf_lna_layout.png
	$(PYTHON_EXE) layout/plot_layout.py $< doc/plots/kerf_lna_layout.png 1000

$(BUILD)/lef:
	mkdir -p $@

# signoff runs no antenna rules on an analog cell, so the kit's deck does
antenna: macro ## the kit's antenna rules on the macro, failing on any violation
	$(PYTHON_EXE) tools/kit_deck.py antenna $(BUILD)/gds/kerf_lna.gds kerf_lna $(BUILD)/antenna

# the kit's deck does not report two wide lines too close (tools/wide_space.py)
wide-space: macro filled ## the kit's spacing rules beside wide lines on the leaves, the macro and its filled copy
	$(PYTHON_EXE) tools/wide_space.py $(foreach leaf,$(LEAVES),$(BUILD)/gds/$(leaf).gds $(leaf)) \
		$(BUILD)/gds/kerf_lna.gds kerf_lna $(BUILD)/gds/kerf_lna_filled.gds kerf_lna

# the copy that signoff/kerf_lna_filled.toml judges as a finished tile
filled: $(BUILD)/gds/kerf_lna_filled.gds ## the kit's filler on a copy of the macro

$(BUILD)/gds/kerf_lna_filled.gds: $(BUILD)/gds/kerf_lna.gds layout/kerf_lna_fill.py
	$(PYTHON_EXE) layout/kerf_lna_fill.py $< kerf_lna $@

density: filled ## the kit's density rules on the filled copy, each missed rule with its figure
	$(PYTHON_EXE) tools/kit_deck.py density $(BUILD)/gds/kerf_lna_filled.gds kerf_lna $(BUILD)/density

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

OPENVAF ?= openvaf

.PHONY: model

model: $(BUILD)/model/kerf_lna.osdi ## compile the Verilog-A model with OpenVAF

$(BUILD)/model/kerf_lna.osdi: model/kerf_lna.va | $(BUILD)/model
	$(OPENVAF) $< -o $@

$(BUILD)/model:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------

# VIEW is schematic, extracted or both
VIEW   ?= both

# MODE is full or listen
MODE   ?= full

.PHONY: crossings mismatch-hot twotone compression headroom noise-share supply-check gate-resistance \
        pad-capacitance

crossings: ## ac, noise, sp and probe at the crossings outside CI (VIEW=schematic|extracted|both)
	$(PYTHON) tools/crossings.py crossings --view $(VIEW)

mismatch-hot: ## the ten mismatch samples of the noise bench at ss_hot (VIEW as above)
	$(PYTHON) tools/crossings.py mismatch-hot --view $(VIEW)

twotone: model extracted ## two-tone IIP3 of the transistors at seven tone levels beside the model's, tt, ss_cold and ss_hot (doc/iip3_transistors.rst)
	$(PYTHON) -m model.twotone record

compression: model extracted ## input 1 dB compression of the transistors at 868 MHz, tt, ss_cold and ss_hot, listen mode at tt (doc/compression.rst)
	$(PYTHON) -m model.compression record

headroom: model extracted ## core devices' margins and currents under two tones at ss_cold, with drain and bias offsets (doc/iip3_headroom.rst)
	$(PYTHON) -m model.headroom record

# Each target below extracts the macro afresh, and reads the netlist that its
# own signoff sim extracted again, because Magic names the pieces of a net
# differently from one extraction to the next.
noise-share: macro ## ten largest output noise contributors and the wires' share, whole macro with wire resistance (CORNER=tt MODE=full)
	signoff extract signoff/kerf_lna_macro.toml kerf_lna
	$(PYTHON) tools/macro_meas.py noise-share --corner $(CORNER) --mode $(MODE)

supply-check: macro ## vdd at M4 and M4R and M1's current against the schematic's, tt and ss_hot, whole macro with wire resistance
	signoff extract signoff/kerf_lna_macro.toml kerf_lna
	$(PYTHON) tools/macro_meas.py supply-check

gate-resistance: macro ## NF at tt and ss_hot with each RF finger's gate resistance estimated from its drawn gate, whole macro with wire resistance
	signoff extract signoff/kerf_lna_macro.toml kerf_lna
	$(PYTHON) tools/macro_meas.py gate-resistance

pad-capacitance: macro ## NF and S11 at tt and ss_hot with 200, 400 and 600 fF at the pin, whole macro with wire resistance
	signoff extract signoff/kerf_lna_macro.toml kerf_lna
	$(PYTHON) tools/macro_meas.py pad-capacitance

# ----------------------------------------------------------------------------
# Whole macro with wire resistance
# ----------------------------------------------------------------------------

.PHONY: macro-corners wire-check

# the record is committed, so it is made on request only
macro-corners: macro ## both modes at the five corners, with wire resistance and capacitance only (doc/macro_corners.rst)
	$(PYTHON) tools/macro_corners.py

wire-check: macro ## resistance of the RF paths in the macro's extraction with wire resistance
	signoff extract signoff/kerf_lna_macro.toml kerf_lna
	$(PYTHON) tools/net_resistance.py $(BUILD)/extracted/kerf_lna.spice

# ----------------------------------------------------------------------------
# Device figures on the schematic
# ----------------------------------------------------------------------------

# CORNER is any corner of the crossing configuration, CI corners included
CORNER ?= tt

.PHONY: probe

probe: ## gm1, I3, saturation margins and noise shares at one corner, schematic (CORNER=tt)
	$(PYTHON) tools/crossings.py probe --corner $(CORNER)

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

VENV := $(BUILD)/venv

.PHONY: plots

# the plots are committed, so they are made on request only
plots: rtl extracted ## redraw the datasheet plots in doc/plots from runs on the extracted core
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r tools/requirements.txt
	$(VENV)/bin/python3 tools/plots.py

# ----------------------------------------------------------------------------
# Sequencer place and route
# ----------------------------------------------------------------------------

.PHONY: flow

flow: ## place and route lna_wake with ORFS, print its slack and violations
	$(PYTHON) flow/run_flow.py
