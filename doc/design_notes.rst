.. ============================================================================
.. design_notes.rst  --  design failures met, with cause and fix
.. ============================================================================

==========================
kerf-lna design notes
==========================

Each note records a failure met while the first-cut transistors were brought
up, its cause and the fix that was made. Figures are from the schematic, each
from the bench and corner named, run with ``signoff sim`` on the netlist of
that moment.

1. Cascode gate without an AC ground
====================================

With the whole bias in place, the ac bench at tt gave 12.1 dB of gain where the
core with ideal bias sources had given 14.6 dB. vcas came from a diode estimated
at about 30 kohm, so M2b's gate followed its source and drain through roughly 1 pF of
gate capacitance, and the cascode lost its grounded gate. A 3 pF cmim from vcas
to vss was added, after which the same bench gave 14.5 dB.

2. Unfiltered M4 bias
=====================

The noise bench at tt gave 3.7 dB at 300 MHz in the same netlist. The noise
shares showed the bias devices (the vbp mirror, the M4 replica and its
resistor) above M1. vbp carried the replica's noise, multiplied by the mirror
ratio of 20, into node Y, where cancellation is close but not exact. A 2 kohm
rsil and 5 pF cmim filter was put between the replica and M4's gate. The NF at
300 MHz fell to 2.5 dB.

3. M2a in triode at ss_cold
===========================

The first whole sign-off run missed the gain row at ss_cold with 11.76 dB.
vcas was 0.74 V there, which left M2a 0.10 V of drain voltage against a
saturation voltage of 0.15 V. The vcas diode was lengthened from 6 um to 8 um,
which raised vcas to 0.79 V at ss_cold and 0.89 V at tt. The ac bench then gave
13.2 dB of least gain at ss_cold, and every corner of the next run met the row.

4. Sequencer dead after an operating point
==========================================

The first wake deck took its final gain and bias from an operating point and an
AC run before the transient. Icarus runs a compiled design only once in an
ngspice session, so the transient printed "This VVP simulation has already run
and can not be reused", the co-simulation had no ports, and pd never rose. The
deck now carries an enabled reference copy of the macro and its board on its
own supply, in the same transient, and the final gain and bias are measured on
that copy.

5. Slow vcas on wake-up
=======================

The first working wake run at tt gave a bias settling time of 0.61 us, with
rfout 0.13 V low at 800 ns. vcas was charged from 0 V by 10 uA into its 3 pF
decoupling, which takes about 270 ns. The vcas branch was scaled to 40 uA with
a diode four times wider, so vcas is unchanged and slews in about 60 ns. The
wake bench then gave 0.22 us for the bias and 0.20 us for the gain.

6. Sequencer testbench traps
============================

In Icarus 13, ``$isunknown`` on a concatenation of the outputs returned 1 while
every bit was known. The testbench now packs the outputs into one vector and
tests that. A check on every output change also counted false unknowns while
the outputs became known one after another in the same instant of reset, so
the watch starts after the outputs are checked once, 0.1 ns after reset.

7. Missing compiled sequencer is silent in plain ngspice
========================================================

When the compiled sequencer is missing, plain ngspice only warns that the
co-simulator has no ports, and the run ends with pd stuck low. Under signoff
the file is linked into the run folder and a missing file stops the run. The
wake bench is run only through signoff, and the Makefile builds the file before
any bench.
