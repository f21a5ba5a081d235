.. ============================================================================
.. datasheet.rst  --  kerf-lna datasheet
.. ============================================================================

=====================================================
kerf-lna, 300 to 960 MHz noise-cancelling LNA
=====================================================

1. Design
=========

kerf-lna is an inductorless low-noise amplifier for 300 to 960 MHz on IHP
SG13G2, for the receiver of a wireless sensor node. A shunt-feedback
common-source stage (M1 with R_F) matches the 50 ohm source, with its input
resistance near 1/gm1. Its channel noise appears at the input X and at its
output Y with the same sign, while the signal at Y is inverted. A
common-source path from X (M2a with cascode M2b) and a source follower from Y
(M3) add at rfout, so with gm2/gm3 = 1 + R_F/RS the matching stage's noise
cancels while the signal adds. A PMOS source M5 carries the current that the
follower does not. A beta-multiplier bias whose resistor is one third rsil
and two thirds rppd holds gm1 within 4% over temperature at each process
corner. The technique is that of Wide Band CMOS Low-Noise Amplifier
Exploiting Noise Cancellation (Bruccoleri, Klumperink and Nauta), Sections
III and IV.

The signal path and the blocks are shown below.

::

   rfin (X) ---+--> M1, R_F (Y to X), M4 load --------------+-- Y
               |                                           |
               |  C2, R2 || FS2 to vb2                     |  C3, R3 || FS3 to vb3
               +--> M2a common source, M2b cascode         +--> M3 source follower
                           |                                         |
                           +------------------ rfout ----------------+
                                                 |
                                        M5 PMOS source (vbp2, filtered)

   lna_core  lna_match and lna_cancel, drawn from the kit's PCells
   lna_bias  beta multiplier with its listen-mode segment, start-up, mirrors, filter resistors
   lna_ctrl  kit buffers and power-down clamps, driven by pd, fs and lp
   lna_wake  wake-up sequencer (SystemVerilog), outside the macro

A listen mode, selected by lp, raises the beta multiplier's resistor by a
switched segment, so every current of the core about halves while the input
stays matched and the noise stays cancelled (section 6).

The macro is 271.3 by 341.7 um, with the core at the bottom, the bias above
it and the control block at the top (section 9, doc/layout_notes.rst). At
typical it draws 12.96 mA from 1.2 V in full mode and 6.41 mA in listen mode
on the leaves' view, and 12.23 mA in full mode with the wires' resistance.

.. image:: plots/kerf_lna_layout.png
   :width: 60%

2. Ports
========

The macro has the ports below. pd and fs are rail-to-rail levels from the
sequencer lna_wake, whose own ports follow, and lp is a rail-to-rail level
from the receiver's controller.

=========  =========  =======  ======================================================
Port       Direction  Domain   Description
=========  =========  =======  ======================================================
rfin       input      RF       50 ohm input, AC-coupled off chip, DC level 0.46 to 0.59 V
rfout      output     RF       to the mixer input, DC-coupled (section 5)
pd         input      vdd      power-down, active high
fs         input      vdd      fast-settle, active high, shorts R2 and R3
lp         input      vdd      listen mode, active high, halves the supply current
vdd        supply              1.08 to 1.32 V
vss        supply              ground
=========  =========  =======  ======================================================

=========  =========  ======================================================================
lna_wake   Direction  Description
=========  =========  ======================================================================
clk        input      32 MHz clock
rst_n      input      reset, active low, acts as pd_req
pd_req     input      power-down request, active high, asynchronous
pd         output     to the macro, asserted at once, released after two flops
fs         output     to the macro, falls 8 cycles after pd
ready      output     rises 4 cycles after fs falls, once the gain has settled (section 7)
=========  =========  ======================================================================

3. Operating conditions
=======================

Every row is judged at the five corners below, with the passives of the kit
taken at the corner shown. The bench around the macro is a 50 ohm source
through an off-chip 100 pF DC block, a 200 fF pad at rfin, and the mixer
input of 2 kohm in parallel with 250 fF at rfout.

=========  =======  ==========  ===========  ==================================
Corner     MOS      Supply (V)  Temperature  Resistors, capacitors, bipolars
=========  =======  ==========  ===========  ==================================
tt         tt       1.20        27 C         typical
ss_cold    ss       1.08        -40 C        wcs
ss_hot     ss       1.08        85 C         wcs
ff_cold    ff       1.32        -40 C        bcs
ff_hot     ff       1.32        85 C         bcs
=========  =======  ==========  ===========  ==================================

The crossings of supply, temperature and passives that these corners leave
out were run once by ``make crossings`` on both views (doc/crossings.rst).

4. Electrical characteristics
=============================

The figures are given on two views. The whole macro is simulated from
signoff's own extraction of the drawn macro with the wires' resistance,
which holds the wiring between the leaves and writes every finger as a
device; this is the view that the chip's integrator will see, and the
macro's configuration (signoff/kerf_lna_macro.toml) judges its rows there.
The main configuration judges every row of the specification on the three
leaves' extractions, capacitance only, with their MOS fingers joined into
one device each (section 4.3).

4.1 At typical
--------------

The table gives each row of the specification at tt, 1.2 V and 27 C, in full
mode. The whole macro's figures are from ``make macro-corners`` on commit
071cf45 (doc/macro_corners.rst) and its sp bench there. The three leaves'
figures are from ``signoff run signoff/kerf_lna.toml --release`` on commit
4125ad8, and the model figures from the Verilog-A model fitted at tt in that
run.

==========================================  ===========  ==============  ==============  ======
Characteristic                              Limit        Whole macro,    Three leaves,   Source
                                                         wires' R        capacitance
==========================================  ===========  ==============  ==============  ======
Noise figure, 300 to 960 MHz, worst         3.3 dB max   2.63 dB         2.22 dB         noise
Noise figure, worst of 10 mismatch samples  3.3 dB max                   2.31 dB         noise
Voltage gain, rfin pin to loaded rfout      12 to 18 dB  14.03-14.51 dB  15.11-15.43 dB  ac
S11, 300 to 960 MHz, worst                  -7 dB max    -10.32 dB       -13.05 dB       ac
S12 and S22 in the band, worst (dB)                      -39.9, -13.4    -44.2, -12.9    sp
Rollett K, 10 MHz to 10 GHz, least          1 min        4.88            3.96            sp
IIP3, 866 and 870 MHz, from the model       -10 dBm min                  -5.27 dBm       model
Model against transistors, NF at 868 MHz    0.3 dB max                   0.002 dB        model
Transient tone gain after wake-up           12 to 18 dB                  15.14 dB        wake
Supply power, amplifier on                  16 mW max                    15.56 mW        power
==========================================  ===========  ==============  ==============  ======

The transistors' own two-tone IIP3 at tt lies between -6.29 and -5.01 dBm
for -40 to -20 dBm in each tone, and is -5.17 dBm at -40 dBm, against the
model's -5.41 dBm (doc/iip3_transistors.rst, ``make twotone`` on commit
3237b2a, extracted core with the bias and control schematics, before the
listen mode).

4.2 Over the corners
--------------------

The whole macro's figures with the wires' resistance are given below at
every corner in both modes, from ``make macro-corners`` on commit 071cf45
(doc/macro_corners.rst, which gives the capacitance-only view of the same
macro beside them). Gain is given as its least and greatest value in the
band.

==================================  =========  =========  =========  =========  =========
Whole macro, full mode              tt         ss_cold    ss_hot     ff_cold    ff_hot
==================================  =========  =========  =========  =========  =========
Noise figure, worst (dB)            2.63       2.54       3.00       2.41       2.71
Gain, least (dB)                    14.03      13.05      13.44      13.94      14.62
Gain, greatest (dB)                 14.51      13.67      14.17      14.27      15.00
S11, worst (dB)                     -10.32     -9.23      -8.39      -11.91     -11.06
S12, worst (dB)                     -39.9      -38.3      -36.5      -41.4      -41.2
S22, worst (dB)                     -13.4      -14.2      -13.1      -12.6      -11.8
Rollett K, least                    4.88       5.13       3.82       5.51       4.74
Supply current (mA)                 12.23      7.82       10.52      13.75      17.96
==================================  =========  =========  =========  =========  =========

==================================  =========  =========  =========  =========  =========
Whole macro, listen mode            tt         ss_cold    ss_hot     ff_cold    ff_hot
==================================  =========  =========  =========  =========  =========
Noise figure, worst (dB)            3.42       3.44       3.80       3.16       3.42
Gain, least (dB)                    12.63      11.35      12.36      12.65      13.50
Gain, greatest (dB)                 13.56      12.59      13.64      13.34      14.19
S11, worst (dB)                     -9.51      -8.21      -7.74      -11.37     -10.46
Rollett K, least                    5.91       6.52       5.37       6.62       5.59
==================================  =========  =========  =========  =========  =========

Every row of the macro is met at the five corners in both modes, and the
least margin is NF at ss_hot in full mode, 0.30 dB, and S11 at ss_hot in
listen mode, 0.74 dB. The supply current is taken in the sp bench at the
operating point, where the wires' drops take 2 to 6% from it.

The three leaves' figures at every corner in full mode are given below,
from the release run on commit 4125ad8. S12 and S22 are their worst in the
band (sp bench, both ports of 50 ohm coupled through 10 nF).

==================================  =========  =========  =========  =========  =========
Three leaves, full mode             tt         ss_cold    ss_hot     ff_cold    ff_hot
==================================  =========  =========  =========  =========  =========
Noise figure, worst (dB)            2.22       2.16       2.53       2.23       2.31
Gain, least (dB)                    15.11      14.11      14.61      15.05      15.72
Gain, greatest (dB)                 15.43      14.52      15.10      15.26      15.96
S11, worst (dB)                     -13.05     -11.41     -10.11     -14.32     -14.04
S12, worst (dB)                     -44.2      -42.4      -41.2      -45.6      -45.6
S22, worst (dB)                     -12.9      -14.8      -13.3      -11.8      -10.8
Rollett K, least                    3.96       4.32       3.25       4.39       3.76
IIP3, model (dBm)                   -5.27      -9.21      -6.32      -5.24      -0.38
Model NF error at 868 MHz (dB)      0.002      0.007      0.005      0.003      0.001
Tone gain after wake-up (dB)        15.14      14.16      14.67      15.07      15.74
Supply current (mA)                 12.96      8.34       11.08      14.77      19.02
==================================  =========  =========  =========  =========  =========

The least margin on the leaves' view is the model's IIP3 at ss_cold, 0.79 dB
above its limit. The transistors' own two-tone there reads -8.97 dBm with
-40 dBm in each tone, but -10.20 dBm with -25 dBm, 0.2 dB below the limit
that the model meets, because higher-order products add to the third-order
ones at those levels (doc/iip3_transistors.rst, note 25). The follower M3
sets those products: at the tones' peaks its 1.75 mA falls to 0.03 mA, and
the intercept follows its current, not any device's headroom
(doc/iip3_headroom.rst, ``make headroom`` on commit 9140064, note 33).
Neither was run again with the bias and control blocks drawn. Power is
judged at tt alone.

4.3 Extraction views
--------------------

The three views of the design are compared below at tt and ss_hot in full
mode. The leaves' view joins each MOS's fingers into one device, the kit's
own model of a multi-finger device. signoff's extraction of the whole macro
writes each finger as a device, so the kit's model counts the outer fringe
once a finger and adds about 0.5 pF at X (doc/design_notes.rst, note 14);
it is run with capacitance only and with the wires' resistance (``make
macro-corners`` on commit 071cf45).

========================  ================  ================  ================  ================  ================  ================
Figure                    Leaves, tt        Leaves, ss_hot    Macro C, tt       Macro C, ss_hot   Macro RC, tt      Macro RC, ss_hot
========================  ================  ================  ================  ================  ================  ================
Noise figure, worst       2.22 dB           2.53 dB           2.38 dB           2.72 dB           2.63 dB           3.00 dB
Gain, least and greatest  15.11-15.43 dB    14.61-15.10 dB    14.58-15.03 dB    14.05-14.73 dB    14.03-14.51 dB    13.44-14.17 dB
S11, worst                -13.05 dB         -10.11 dB         -10.82 dB         -8.78 dB          -10.32 dB         -8.39 dB
Rollett K, least          3.96              3.25              3.70              3.05              4.88              3.82
========================  ================  ================  ================  ================  ================  ================

The wires' resistance costs 0.11 to 0.28 dB of NF and 0.50 to 0.61 dB of the
least gain at the five corners in full mode, and 0.39 and 0.52 dB of S11 at
ss_hot and ss_cold, against budgets of 0.2, 0.5 and 0.3 dB
(doc/macro_corners.rst). These budgets were missed after three recorded
layout attempts and are listed in signoff/pending with their best figures
(doc/design_notes.rst, note 47). In listen mode only S11 at ss_cold misses
its budget, by 0.01 dB. The S11 stretch row (-10 dB) is met on the leaves'
view only.

4.4 Pad capacitance and gate resistance
---------------------------------------

The benches assume 200 fF at the pin, while the chip's pad and ESD diodes
may add more. The table gives the whole macro with the wires' resistance in
full mode with 200, 400 and 600 fF at the pin (``make pad-capacitance`` on
commit 0025820). Cx is the capacitance at the pin at 960 MHz, pad included.

======  ======  =========  ===========  ===========  ==========
Corner  Pad     S11        NF, 300 MHz  NF, 960 MHz  Cx
======  ======  =========  ===========  ===========  ==========
tt      200 fF  -10.33 dB  2.49 dB      2.63 dB      1.61 pF
tt      400 fF  -9.59 dB   2.50 dB      2.69 dB      1.81 pF
tt      600 fF  -8.92 dB   2.51 dB      2.77 dB      2.01 pF
ss_hot  200 fF  -8.39 dB   2.78 dB      3.00 dB      1.66 pF
ss_hot  400 fF  -7.85 dB   2.80 dB      3.09 dB      1.86 pF
ss_hot  600 fF  -7.34 dB   2.81 dB      3.18 dB      2.06 pF
======  ======  =========  ===========  ===========  ==========

Each 200 fF costs about 0.5 to 0.7 dB of S11 and 0.07 to 0.09 dB of NF at
960 MHz. Up to 600 fF at the pin every row is still met at ss_hot, with 0.34
dB of S11 and 0.12 dB of NF to spare.

ngspice's MOS model here (rfmode = 0) has no gate resistance. Each RF
finger's gate was estimated from its drawn shape as 104.7 ohm (7 ohm a
square over 5 um by 0.13 um, one end contacted, and 15 ohm of contact), so
0.65 ohm for M2A and M2B, 0.82 ohm for M5, 3.5 ohm for M1, 4.4 ohm for M4
and 8.7 ohm for M3. Put in series with every finger's gate in one noise run
(``make gate-resistance`` on commit 0025820), it raises the whole macro's NF
from 2.63 to 2.71 dB at tt and from 3.00 to 3.08 dB at ss_hot, still within
the 3.3 dB limit.

4.5 Compression and linearity
-----------------------------

``make compression`` sweeps a single 868 MHz tone on the transistors, with
the three extracted leaves, and reads the gain from the source's available
voltage to the loaded output (doc/compression.rst, on commit 931730a). The
input P1dB is the available power at which the gain has fallen 1 dB below its
small-signal value. The gain first rises before it compresses, except at
ss_hot. The table
gives the figures.

==============  =================  ===============  ================  ==========================
Corner, mode    Small-signal gain  Peak gain        Input P1dB        rfout DC shift at P1dB
==============  =================  ===============  ================  ==========================
tt, full        15.83 dB           16.11 dB         -10.61 dBm        +77 mV
ss_cold, full   15.32 dB           15.91 dB         -10.41 dBm        +135 mV
ss_hot, full    16.29 dB           no expansion     -12.95 dBm        +82 mV
tt, listen      15.01 dB           15.15 dB         -10.16 dBm        +58 mV
==============  =================  ===============  ================  ==========================

The gain here is taken from the available voltage, so it reads about 0.5 dB
above the pin-to-output gain of the ac bench.

4.6 Curves
----------

The plots below are made by ``make plots`` (tools/plots.py) on commit
4125ad8 and its text-only successor. The curves of NF, gain, S11 and K, and those of the listen mode in
section 6, are swept on the whole macro with the wires' resistance (every
finger a device) at the five corners; the wake-up and mode-change
transients of sections 6 and 7 run on the three extracted leaves, as the
main configuration's rows do. NF is computed by meas/noise_figure.py and S11
and K by meas/twoport.py. The S11 curve of the sp bench, whose ports are
coupled through 10 nF, reads 0.1 to 1.0 dB below the judged figure of the ac
bench behind the 100 pF DC block, and the plot also draws the ac bench's
curve at tt.

.. image:: plots/kerf_lna_nf.png
.. image:: plots/kerf_lna_gain.png
.. image:: plots/kerf_lna_s11.png
.. image:: plots/kerf_lna_stability.png

The tables of sections 4.7 to 8 give per-corner figures of the release run
on commit 931730a, before the layout changes of this release. The release
run on commit 4125ad8 moved the typical and worst figures of their rows by
at most 0.08 dB and 0.01 of the residue, and the wake-up and mode-change
times not at all (README, section 2).

4.7 Cancellation and coupling corners
-------------------------------------

Two checks of the project's own hold the properties that set the design
apart. The cancel bench injects an AC test current at Y, standing for M1's
drain noise, and gives the residue that reaches rfout, referred to X and
divided by the current's own share at X. The residue is 0 when
gm2/gm3 = 1 + R_F/RS and 1 with no cancelling path, and the board's DC block
and pad alone leave about 0.05. The ac bench also gives the drop from the
band's greatest gain to the gain at 30 MHz and the low -3 dB corner of the
whole amplifier. The table gives both at every corner and mode, from the
release run on commit 931730a. Each figure is a binding row, with a bound
set about 1.35 times over the clean worst for the residue and at 0.5 dB for
the drop (doc/design_notes.rst, note 32).

=========  ==================  ==================  =================  ==================
Corner     Residue, full       Residue, listen     Drop at 30 MHz     Low corner
           (300, 960 MHz)      (300, 960 MHz)      (full, listen)     (full, listen)
=========  ==================  ==================  =================  ==================
tt         0.18, 0.29          0.22, 0.35          0.06, 0.05 dB      4.3, 4.2 MHz
ss_cold    0.16, 0.29          0.20, 0.37          0.05, 0.00 dB      4.0, 3.9 MHz
ss_hot     0.39, 0.49          0.43, 0.55          -0.01, -0.04 dB    3.0, 2.9 MHz
ff_cold    0.16, 0.23          0.17, 0.27          0.23, 0.22 dB      6.7, 6.5 MHz
ff_hot     0.17, 0.27          0.20, 0.31          0.09, 0.10 dB      4.9, 4.8 MHz
Bound      0.55, 0.65          0.60, 0.75          0.5 dB
=========  ==================  ==================  =================  ==================

5. Output DC level
==================

rfout is DC-coupled to the mixer, whose input sees the levels below (the sp
and listen_sp benches' operating points, three extracted leaves, release run
on commit 931730a).
The level follows the follower's gate, which sits near vdd, so it moves with
the supply and the threshold. It rises in listen mode, where the follower
carries less current, so the mixer's input sees a step of 61 to 101 mV at
each mode change.

=========  ===============  ===============
Corner     Full mode (V)    Listen mode (V)
=========  ===============  ===============
tt         0.490            0.569
ss_cold    0.353            0.415
ss_hot     0.356            0.443
ff_cold    0.618            0.694
ff_hot     0.620            0.721
=========  ===============  ===============

At 1.08 V and 85 C in full mode the level leaves M2a and M2b only the sum of
their saturation voltages, and M2b sits at the edge of triode there (design
review P2 and L8, doc/crossings.rst). Every row holds at that corner.

6. Listen mode
==============

lp high raises R_B by a series segment of the same rsil and rppd mix, which
XMLS shorts in full mode, so every current of the core falls to about half.
M1 keeps about 0.7 of its current through a listen-mode share of M4's feed,
because gm1 sets the input match, and the cascode bias vcas steps up by
about 50 mV, which keeps M2a out of triode at the lower current
(doc/design_notes.rst, notes 26 to 29). gm2/gm3 keeps its ratio, so the
noise stays cancelled. The listen-mode rows are the project's own. The
table gives them at every corner on the three extracted leaves, from the
release run on commit 931730a.

===================================  ===========  =========  =========  =========  =========  =========
Characteristic                       Limit        tt         ss_cold    ss_hot     ff_cold    ff_hot
===================================  ===========  =========  =========  =========  =========  =========
Supply power (mW)                    8 max        7.70
Supply current (mA)                               6.41       4.05       5.49       7.30       9.40
Noise figure, worst (dB)             4.0 max      3.02       3.05       3.34       2.95       3.01
Noise figure, 10 mismatch samples    4.0 max      3.14
Gain, least (dB)                     9 to 18      13.68      12.41      13.47      13.68      14.55
Gain, greatest (dB)                  9 to 18      14.30      13.25      14.33      14.14      15.00
S11, worst (dB)                      -7 max       -11.44     -9.57      -8.92      -13.95     -12.90
S12, worst (dB)                                   -41.7      -40.4      -40.6      -42.7      -42.9
S22, worst (dB)                                   -14.0      -11.7      -12.5      -15.1      -15.5
Rollett K, least                     1 min        4.95       5.54       4.71       5.25       4.56
Current after start-up (mA)          2 min        6.41       4.05       5.49       7.30       9.40
Mode change, settled (us)            1 max        0.078      0.078      0.157      0.059      0.078
Wake-up into listen, gain (us)       1 max        0.255      0.392      0.372      0.215      0.176
Wake-up into listen, bias (us)       1 max        0.294      0.529      0.607      0.235      0.196
IIP3, model (dBm)                                 -7.00      -9.97      -7.11      -7.07      -4.29
Model NF error at 868 MHz (dB)                    0.015      0.023      0.017      0.013      0.011
===================================  ===========  =========  =========  =========  =========  =========

The mode bench changes lp at 101 ns under a -40 dBm tone on two macros at
once, one from full into listen mode and one back, and compares each with
copies held in full and listen mode in the same transient of 1.3 us. The mode change settles within 0.16 us without
the fast-settle hold, so lna_wake does not take part in it
(doc/design_notes.rst, note 31). A wake-up into listen mode is run by the
listen_wake bench, the wake bench with lp high. signoff notes that its
operating point, the power-down state, converged only through ngspice's
transient fallback; the deck prints pd and fs at vdd and rfin at 0.05 to
0.07 V at t = 0 at every corner, which is that state.

The listen-mode IIP3 of the model is -9.97 dBm at ss_cold, with no row of
its own. The input P1dB at tt is -10.16 dBm (section 4.5).

.. image:: plots/kerf_lna_listen_nf.png
.. image:: plots/kerf_lna_listen_match.png
.. image:: plots/kerf_lna_mode.png

7. Power-down and wake-up
=========================

When pd_req rises, pd and fs rise at once without a clock, and the bias,
the core and the fast-settle switches go to their power-down state. When
pd_req falls, pd falls after a two-flop synchroniser, fs holds the coupling
networks in their fast-settle state for 8 clock cycles (250 ns at 32 MHz),
and ready rises 4 cycles after fs falls. The wake bench runs the whole
circuit with the sequencer in d_cosim from the power-down operating point and
releases pd_req just after a clock edge. The table gives its figures in full
mode on the three extracted leaves (release run on commit 931730a) and the
power-down current.

===============================================  ===========  ==============  ==============
Characteristic                                    Limit        tt              Worst
===============================================  ===========  ==============  ==============
Gain within 1 dB of its final value               1 us max     0.235 us        0.333 us (ss_hot)
Output bias within 2% of its final value          1 us max     0.255 us        0.529 us (ss_hot)
ready after release                                            0.437 us        0.437 us
Supply current after start-up, lesser of two      4 mA min     12.96 mA        8.34 mA (ss_cold)
Power-down current, ff_hot, 1.32 V, 85 C          5 uA max                     3.51 uA
===============================================  ===========  ==============  ==============

ready marks the end of the count. The gain is within 1 dB of its final
value by then at every corner, but the output bias can take longer to come
within 2%, until 0.529 us after release at ss_hot in full mode and 0.607 us
in listen mode (section 6; release run on commit 931730a, three leaves
extracted with capacitance only).

The wake-up is slower than with the bias from its schematic (0.294 and
0.450 us at ss_hot), because the drawn bias carries 34 fF on the start-up
node st, which the weak MS1 must charge before the loop starts
(doc/design_notes.rst, note 41). On the whole extracted macro, with the
control lines' wiring between the leaves, fingers joined, the wake bench
reads 0.333 and 0.529 us at ss_hot as well (``signoff sim`` of a
configuration that takes kerf_lna from that netlist, commit f8a06ad).

The start-up figure is the lesser of a 20 us supply ramp and a start from the
zero-current state of the beta multiplier with the supply up.

.. image:: plots/kerf_lna_wake.png

The sequencer passes its self-checking Icarus testbench (27 checks) and its
reset test with no unknown output, and after the stock OpenROAD flow on the
kit, at slow and fast corners with a 5% derate, it has 0.125 ns of slack
(hold, fast corner) and no routing or antenna violation. The flow, its
settings and its results are in doc/flow.rst.

8. Model
========

8.1 Equations
-------------

model/kerf_lna.va is a Verilog-A model of the amplifier between rfin, rfout
and vss, compiled by OpenVAF (``make model``, build/model/kerf_lna.osdi). It
is continuous-time. With u = V(rfin) - v_in_dc it holds

- the input: I(rfin) = u / r_in + c_in dV(rfin)/dt,
- the control voltage: x = u + k3 u^3 + e_n, where e_n is a noise voltage of
  density e_w + e_lo / f^2 + e_hi f^2 (V^2/Hz),
- the output: a Norton source behind r_out and c_out whose open-circuit
  voltage is v_out_dc + a_v0 H(s) x, with
  H(s) = s / (s + 2 pi f_hp) / (1 + s / (2 pi f_p)).

The output pole 1 / (2 pi r_out c_out) and the load add to H. The model is
unilateral and has no supply pin, and its noise reproduces the noise figure
with a 50 ohm source only.
8.2 Fit
-------

The model bench (``python3 -m model.bench``, a command bench of
signoff/kerf_lna.toml) runs at each corner on the very netlists that signoff
simulates, fits the parameters of each mode and then simulates the model.
Nothing is kept between runs. From the transistors it takes

- the input admittance and the loaded output admittance, 100 MHz to 2 GHz,
  fitted as parallel RC,
- the gain from the pin to the loaded output, 10 MHz to 3 GHz, referred to
  the open circuit and fitted in a_v0, f_hp and f_p,
- the input-referred noise of .noise, 300 to 960 MHz, referred to the pin
  and fitted in its three terms,
- k3 from the products of a two-tone at 866 and 870 MHz (-30 dBm in each
  tone, 250 ns after 200 ns of settling), referred to the pin through the
  gain at each product, the worse product setting it.

It then prints the model's IIP3 from the same two-tone on the model, read by
meas/intercept.py and referred to the available power of the 50 ohm source,
and its errors against the transistors, under names of their own in listen
mode (listen_iip3_dbm, listen_nf_error_db). The specification's rows read
full mode. On the release run (commit 931730a) the gain error is at most
0.042 dB in full mode and 0.069 dB in listen mode, and the S11 error at most
0.16 and 0.33 dB, over the band at every corner. The fit was checked on the
model itself with known parameters (tests/test_model_fit.py).

The model is fitted on the main configuration's view, the three leaves with
capacitance only and their fingers joined. At tt the whole macro with the
wires' resistance reads 0.41 dB more NF and about 1 dB less gain than that
view (section 4.3: the macro from ``make macro-corners`` on commit 071cf45,
the leaves from the release run on commit 4125ad8), and a system simulation
of the drawn macro should allow for that.

The table gives the fitted parameters of each corner and mode in that run.

=============  ======  =======  ======  =======  ========  ======  =======  ======  ========  ========
Corner, mode   r_in    c_in     r_out   c_out    v_out_dc  a_v0    f_hp     f_p     k3        e_w
               (ohm)   (pF)     (ohm)   (pF)     (V)               (MHz)    (GHz)   (1/V^2)   (V^2/Hz)
=============  ======  =======  ======  =======  ========  ======  =======  ======  ========  ========
tt             60.3    0.935    36.2    0.947    0.498     -6.04   4.24     9.06    39.8      1.45e-19
ss_cold        69.0    0.962    44.7    0.949    0.361     -5.48   4.01     8.77    89.9      1.57e-19
ss_hot         78.5    0.930    39.2    1.051    0.363     -5.82   2.92     7.21    -39.4     2.13e-19
ff_cold        45.1    0.998    32.9    0.933    0.628     -5.91   6.50     12.72   52.3      1.05e-19
ff_hot         53.8    0.958    30.1    0.961    0.629     -6.40   4.77     9.95    14.1      1.37e-19
tt, listen     71.3    0.886    60.7    0.895    0.586     -5.39   4.21     6.95    51.0      2.54e-19
ss_cold, lst   84.1    0.923    73.7    0.897    0.430     -4.84   3.97     6.25    90.7      2.90e-19
ss_hot, lst    91.9    0.835    68.3    0.918    0.458     -5.44   2.93     5.51    43.2      3.51e-19
ff_cold, lst   53.6    0.968    54.9    0.882    0.713     -5.26   6.38     9.08    66.6      1.89e-19
ff_hot, lst    62.5    0.899    50.8    0.893    0.739     -5.79   4.73     7.88    30.2      2.29e-19
=============  ======  =======  ======  =======  ========  ======  =======  ======  ========  ========

The third-order products have a phase 45 to 73 degrees away from the real
axis, because the 4 MHz second-order products that the coupling networks
pass add to them. A memoryless cubic holds their magnitude only, so the
model's compression of a single tone is not fitted (doc/design_notes.rst,
note 22); section 4.5 gives the transistors' own. Nor does the cubic hold
the fifth- and higher-order products: at ss_cold the transistors read up to
0.86 dB below the model's IIP3 with -25 to -22.5 dBm in each tone
(doc/iip3_transistors.rst, note 25), so a level plan that drives the
amplifier above -30 dBm in each tone should take the transistors' figures.

8.3 Use
-------

Build the model with ``make model``, load it in the deck's control block
with ``pre_osdi build/model/kerf_lna.osdi``, and place it as an OSDI device
with the card of the mode in use, for example at tt:

::

   .model kerf_fit kerf_lna r_in=60.3 c_in=0.935p v_in_dc=0.5348 r_out=36.2
   + c_out=0.947p v_out_dc=0.4985 a_v0=-6.04 f_hp=4.24meg f_p=9.06g k3=39.8
   + e_w=1.45e-19 e_lo=9.23e-4 e_hi=6.34e-39
   .model kerf_listen kerf_lna r_in=71.3 c_in=0.886p v_in_dc=0.5103 r_out=60.7
   + c_out=0.895p v_out_dc=0.5862 a_v0=-5.39 f_hp=4.21meg f_p=6.95g k3=51.0
   + e_w=2.54e-19 e_lo=1.23e-3 e_hi=8.19e-39
   NLNA rfin rfout 0 kerf_fit

The model bench leaves the card of each corner and mode in its run folder
(build/signoff/kerf_lna/spec/model/CORNER/kerf_lna_fit.mod and
kerf_lna_listen_fit.mod). Its decks solve at reltol 1e-7, because the
products of a two-tone sit about 60 dB below the tones. The model has no lp
pin, so a mode change is modelled by a change of card.

9. Layout
=========

The macro is drawn as one cell, kerf_lna, that holds the three leaves as
instances, each drawn by its own script on the kit's PCells and, for the
control block, the kit's standard cells (doc/layout_notes.rst). The core
holds the bias lines' filter capacitors in a band over its vdd rail and M4's
replica over R3, so that every line that sets an RF device's current is
grounded beside that device. The bias lines run in Metal3 channels along the
west and east sides, and vdd and vss in 8 um TopMetal1 straps on both sides,
vss outermost, with TopMetal2 over the west pair. rfin enters from the east
on TopMetal2, rfout leaves to the west on Metal2, and pd, fs and lp enter
from the north, far from both. ``make macro`` draws the macro and writes its
LEF abstract (build/lef/kerf_lna.lef), in which every metal but the pins is
an obstruction over the whole outline, each supply strap is a pin over its
whole length, and each signal pin carries its antenna gate and diffusion
areas.

The blocks' sizes and checks are given below, from ``signoff run`` of each
block's configuration on commit 3099429. The wiring capacitance is Magic's
extraction of each cell, capacitance only for the leaves and with the
wires' resistance for the macro.

==========  ==================  ================  ==========  ==============================  ================
Block       Size (um)           Configuration     DRC         LVS                             Wiring
==========  ==================  ================  ==========  ==============================  ================
lna_core    203.9 x 213.2       lna_core.toml     no error    31 devices and 13 ports match   1652 fF
lna_bias    204.0 x 86.1        lna_bias.toml     no error    27 devices and 12 ports match   559 fF
lna_ctrl    21.9 x 11.6         lna_ctrl.toml     no error    22 devices and 15 ports match   25 fF
kerf_lna    271.3 x 341.7       kerf_lna_macro    no error    80 devices and 7 ports match    2595 fF
==========  ==================  ================  ==========  ==============================  ================

signoff's LEF check finds the abstract true of the layout: its size, 7 pins
each on its own net's metal, and no metal under neither a pin nor an
obstruction. signoff runs no antenna rules on an analog block, so ``make
antenna`` runs the kit's antenna deck on the macro in CI, and finds no
violation: an n+ diffusion of 0.48 by 0.48 um on X under the rfin landing
(0.25 fF) clears M1's gates, which C2's plate on the top metals had taken
to a ratio of 421 against 200. The kit's DRC deck reports no pair of wide
lines closer than its spacing beside wide lines (M1.e, M1.f, M2.e to M5.e,
M2.f to M5.f, TM2.bR), so ``make wide-space`` runs those rules in CI on the
three leaves, the macro and its filled copy, and finds no violation on
commit 2ff1bc1. No-fill markers cover the core, every MIM and
resistor and the RF wires. signoff/kerf_lna_filled.toml judges a copy after
the kit's filler (``make filled``) as a finished tile: DRC and LVS pass but
for six global density minima, which signoff/pending lists (Activ 22.5%,
Metal1 to Metal4 20.1 to 25.1% against 35%, GatPoly 12.9% against 15%).

.. include:: macro_pins.rst

Each drawn block has one row of its own at tt, ss_hot and ff_cold, on its
own extraction with the other leaves from their schematics. The macro's
rows, on the whole macro with the wires' resistance at tt, ss_cold, ss_hot
and ff_hot in both modes, are those of section 4.2. The table gives the
leaves' rows.

================  ========================================  ===========  ==============  ==============  ==============
Row               Figure                                    Limit        tt              ss_hot          ff_cold
================  ========================================  ===========  ==============  ==============  ==============
core_gain         gain, lna_core as drawn                   12 to 18 dB  14.58-15.03 dB  14.05-14.73 dB  14.51-14.81 dB
bias_startup      start-up current, lna_bias as drawn       4 mA min     12.94 mA        11.07 mA        14.73 mA
ctrl_pd_current   power-down current, lna_ctrl as drawn     5 uA max     0.058 uA        0.097 uA        0.060 uA
================  ========================================  ===========  ==============  ==============  ==============

10. Planted faults
==================

Each fault below is a patch that ``signoff run`` applies to a copy of the
project, and each is a slip that a designer could make. A fault in a drawn
block patches its layout script as well as its netlist, and its build draws
and extracts the block again, so that the simulated netlist holds the fault
(design review L4). The table gives what caught each in the release run on
commit 4125ad8 and in the macro's run.

======================  ===========  ====================================================  ============================================
Fault                   Where        Slip                                                  Result
======================  ===========  ====================================================  ============================================
startup_device_missing  circuit      start-up device MS3 left out of the beta multiplier   caught by startup, 0.24 mA at ss_cold
i3_feed_narrow          circuit      vbp2r feed XMO3 at 2 um in place of 20 um             caught by the model's iip3, -13.96 dBm at ss_cold
m5r_source_open         layout       s5r line drawn to the first M5R part only             caught by LVS (signoff/lna_core.toml)
pins_pd_fs_swapped      layout       the macro's pins pd and fs drawn on each other's      caught by LVS (signoff/kerf_lna_macro.toml)
                                     input of the control block
sync_one_flop           logic        pd taken from the first synchroniser flop             caught by the logic testbench, 8 failed checks
rf_half_width           circuit      R_F at half its width, netlist and layout             caught by cancel_960, residue 1.06 at ss_hot
fs3_gate_polarity       circuit      FS3's PMOS driven by fs rather than fs_b              caught by coupling, drop 2.19 dB at ff_hot
======================  ===========  ====================================================  ============================================

rf_half_width and fs3_gate_polarity had passed every row of the
specification, because each leaves a circuit that meets it. The cancellation
and coupling rows of section 4.7 catch them, and no circuit was changed to do
so.

11. Open items
==============

The main configuration's rows are met on the three leaves' extractions, and
the macro's rows on the whole macro with the wires' resistance, at every
corner in both modes. ``signoff run signoff/kerf_lna.toml --release`` gave
SIGNOFF PASS on commit 4125ad8, and ``signoff run`` gave SIGNOFF PASS for
signoff/kerf_lna_macro.toml, lna_core.toml, lna_bias.toml and lna_ctrl.toml
on commit 3099429. signoff/kerf_lna_filled.toml reads SIGNOFF OPEN on the
filled copy's density. The items below stay open in signoff/pending, each
with its best figure.

- The wires' cost against the same macro with capacitance only misses the
  budgets of 0.2 dB of NF, 0.5 dB of gain and 0.3 dB of S11 in full mode
  (section 4.3), and wire resistors carry 11.8% of the output noise at 960
  MHz, tt, against 10%, after three recorded layout attempts
  (doc/design_notes.rst, note 47).
- The rfin pin reaches M1's gates through 1.73 ohm against 1 ohm, about
  half of it M1's own gate contacts and cuts.
- M1's current on the wire-resistance view is 5.8% below the schematic's at
  tt, mostly because the bias's own feed is lower on that view (note 48).
- The filled copy misses six global density minima (section 9).
- signoff runs no antenna rules on an analog block; ``make antenna`` stands
  in and finds no violation.

Breaks of the kit's rules that signoff's verdict does not show are listed
under known issues in section 2 of the README; none is open. The kit's DRC deck reports no pair of
wide lines closer than its spacing beside wide lines, and ``make
wide-space``, which stands in for those rules, finds no violation on commit
2ff1bc1 (section 9).

Not run on this layout: ``make compression``, ``make twotone``, ``make
headroom``, ``make crossings`` and ``make mismatch-hot``, whose records are
from earlier commits and say so. The finger-edge matching of the layout
review (doc/design_review.rst, section 8, M6) is not made.

