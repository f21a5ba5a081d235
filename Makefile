# kerf-lna -- project Makefile. Add targets below; keep each one plain.

IVERILOG ?= /usr/local/bin/iverilog
VVP      ?= /usr/local/bin/vvp
IVFLAGS  := -g2012 -Wall

BUILD    := build

.PHONY: all rtl logic clean

all: rtl logic

# Wake-up sequencer, compiled for ngspice's d_cosim (simulation="ivlng").
# ivlng runs the .vvp in the libvvp that ships beside it and takes the
# first root module as the device: -s keeps that root alone. Its inputs
# and then its outputs, each in declaration order, are the d_cosim vectors.
rtl: $(BUILD)/lna_wake.vvp

$(BUILD)/lna_wake.vvp: rtl/lna_wake.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s lna_wake -o $@ $<

# Self-checking Icarus bench for the sequencer.
logic: $(BUILD)/lna_wake_tb.vvp
	$(VVP) -n $<

$(BUILD)/lna_wake_tb.vvp: tb/lna_wake_tb.sv rtl/lna_wake.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s lna_wake_tb -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/lna_wake.vvp $(BUILD)/lna_wake_tb.vvp
