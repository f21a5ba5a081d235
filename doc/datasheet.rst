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
   lna_bias  beta multiplier with its listen-mode segment, start-up, mirrors and filters
   lna_ctrl  kit buffers and power-down clamps, driven by pd, fs and lp
   lna_wake  wake-up sequencer (SystemVerilog), outside the macro

A listen mode, selected by lp, raises the beta multiplier's resistor by a
switched segment, so every current of the core about halves while the input
stays matched and the noise stays cancelled (section 6).

The core is 203.9 by 132.7 um (doc/plots/lna_core_layout.png, doc/layout_notes.rst).
At typical the macro draws 12.9 mA from 1.2 V in full mode and 6.4 mA in
listen mode.

.. image:: plots/lna_core_layout.png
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

=========  =========  ======================================================
lna_wake   Direction  Description
=========  =========  ======================================================
clk        input      32 MHz clock
rst_n      input      reset, active low, acts as pd_req
pd_req     input      power-down request, active high, asynchronous
pd         output     to the macro, asserted at once, released after two flops
fs         output     to the macro, falls 8 cycles after pd
ready      output     rises 4 cycles after fs falls
=========  =========  ======================================================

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

4.1 At typical
--------------

The table gives each row of the specification at tt, 1.2 V and 27 C, in full
mode. The extracted figures are from ``signoff run signoff/kerf_lna.toml
--release -j 5`` on commit a6e6438, with lna_core taken from its layout
(Magic's capacitance extraction, fingers joined by tools/merge_fingers.py)
and lna_bias and lna_ctrl from their schematics. The schematic figures are
from the same command on commit 47d0ef6, before the listen mode, with the
kit's junction areas and estimated wire loads. The model figures are from the
Verilog-A model fitted at tt in the extracted run. signoff's own tables call
every one of these rows "met on the schematic", because two blocks have no
layout.

==========================================  ===========  ==============  ==============  ======
Characteristic                              Limit        Schematic       Extracted       Source
==========================================  ===========  ==============  ==============  ======
Noise figure, 300 to 960 MHz, worst         3.3 dB max   2.37 dB         2.21 dB         noise
Noise figure at 300 MHz and 960 MHz                                      2.20, 2.21 dB   noise
Noise figure, worst of 10 mismatch samples  3.3 dB max   2.50 dB         2.27 dB         noise
Voltage gain, rfin pin to loaded rfout      12 to 18 dB  14.64-15.06 dB  15.12-15.42 dB  ac
S11, 300 to 960 MHz, worst                  -7 dB max    -11.26 dB       -13.04 dB       ac
S12 and S22 in the band, worst (dB)                                      -44.2, -13.0    sp
Rollett K, 10 MHz to 10 GHz, least          1 min        3.94            3.94            sp
IIP3, 866 and 870 MHz, from the model       -10 dBm min                  -5.40 dBm       model
Model against transistors, NF at 868 MHz    0.3 dB max                   0.003 dB        model
Transient tone gain after wake-up           12 to 18 dB  14.70 dB        15.17 dB        wake
Supply power, amplifier on                  16 mW max    15.49 mW        15.52 mW        power
==========================================  ===========  ==============  ==============  ======

The transistors' own two-tone IIP3 at tt lies between -6.29 and -5.01 dBm
for -40 to -20 dBm in each tone, and is -5.17 dBm at -40 dBm, against the
model's -5.41 dBm (doc/iip3_transistors.rst, ``make twotone`` on commit
3237b2a, extracted core, before the listen mode).

4.2 Over the corners
--------------------

The table gives the extracted figures at every corner in full mode, from the
same run on commit a6e6438. Gain is given as its least and greatest value in
the band, and S12 and S22 as their worst in the band (sp bench, both ports of
50 ohm coupled through 10 nF).

==================================  =========  =========  =========  =========  =========
Characteristic                      tt         ss_cold    ss_hot     ff_cold    ff_hot
==================================  =========  =========  =========  =========  =========
Noise figure, worst (dB)            2.21       2.15       2.52       2.23       2.32
Gain, least (dB)                    15.12      14.14      14.65      15.05      15.72
Gain, greatest (dB)                 15.42      14.52      15.10      15.25      15.95
S11, worst (dB)                     -13.04     -11.42     -10.15     -14.35     -14.03
S12, worst (dB)                     -44.2      -42.4      -41.2      -45.6      -45.7
S22, worst (dB)                     -13.0      -14.9      -13.4      -11.9      -10.8
Rollett K, least                    3.94       4.29       3.25       4.37       3.75
IIP3, model (dBm)                   -5.40      -9.34      -6.31      -5.38      -0.48
Model NF error at 868 MHz (dB)      0.003      0.008      0.007      0.003      0.002
Tone gain after wake-up (dB)        15.17      14.19      14.71      15.07      15.75
Supply current (mA)                 12.94      8.33       11.07      14.73      18.97
==================================  =========  =========  =========  =========  =========

The least margin is the model's IIP3 at ss_cold, 0.66 dB above its limit,
which the listen mode left where it was (-9.3355 dBm against -9.3447 dBm on
commit bd1b86a, doc/design_notes.rst, note 30). The transistors' own
two-tone there reads -8.97 dBm with -40 dBm in each tone, but -10.20 dBm
with -25 dBm, 0.2 dB below the limit that the model meets, because
higher-order products add to the third-order ones at those levels
(doc/iip3_transistors.rst, note 25). The follower M3 sets those products: at
the tones' peaks its 1.75 mA falls to 0.03 mA, and the intercept follows its
current, not any device's headroom (doc/iip3_headroom.rst, ``make headroom``
on commit 9140064, note 33).

The supply current is taken in the sp bench at the operating point. Power
is judged at tt alone.

4.3 Extraction views
--------------------

The rows are judged on the core's extraction with its MOS fingers joined
into one device each, which is the kit's own model of a multi-finger device.
signoff's own extraction writes each finger as a device, and the kit's model
then counts the outer fringe once a finger, which adds about 0.5 pF at X
(doc/design_notes.rst, note 14). The table gives S11 and Cx (the capacitance
at the pin at 960 MHz, pad included) on both views. The joined figures are
from the run above, the split ones from ``signoff sim`` of the ac and
listen_ac benches on a configuration that includes signoff/lna_core.toml, on
commit a6e6438.

=================================  ==============  ==============  ==============  ==============
Figure                             Joined, tt      Joined, ss_hot  Split, tt       Split, ss_hot
=================================  ==============  ==============  ==============  ==============
S11, worst, full mode              -13.04 dB       -10.15 dB       -10.86 dB       -8.85 dB
Cx at 960 MHz, full mode           1.14 pF         1.14 pF         1.63 pF         1.65 pF
S11, worst, listen mode            -11.37 dB       -8.87 dB        -9.92 dB        -8.08 dB
Cx at 960 MHz, listen mode         1.11 pF         1.05 pF         1.56 pF         1.50 pF
Gain, least and greatest, full     15.12-15.42 dB  14.65-15.10 dB  14.60-15.02 dB  14.09-14.73 dB
=================================  ==============  ==============  ==============  ==============

The S11 rows (-7 dB) are met on both views in both modes. The S11 stretch row
(-10 dB) is met on the joined view only (-10.15 dB at ss_hot); the split view
misses it there with -8.85 dB.

4.4 Compression and linearity
-----------------------------

``make compression`` sweeps a single 868 MHz tone on the transistors, with
the extracted core, and reads the gain from the source's available voltage
to the loaded output (doc/compression.rst, on commit a613f80 with the
compression script, 29 minutes). The input P1dB is the available power at
which the gain has fallen 1 dB below its small-signal value. The gain first
rises by up to 0.6 dB before it compresses, except at ss_hot. The table
gives the figures.

==============  =================  ===============  ================  ==========================
Corner, mode    Small-signal gain  Peak gain        Input P1dB        rfout DC shift at P1dB
==============  =================  ===============  ================  ==========================
tt, full        15.83 dB           16.12 dB         -10.59 dBm        +77 mV
ss_cold, full   15.32 dB           15.91 dB         -10.41 dBm        +136 mV
ss_hot, full    16.29 dB           no expansion     -12.93 dBm        +82 mV
tt, listen      15.00 dB           15.14 dB         -10.16 dBm        +58 mV
==============  =================  ===============  ================  ==========================

The gain here is taken from the available voltage, so it reads about 0.5 dB
above the pin-to-output gain of the ac bench.

4.5 Curves
----------

The plots below are made by ``make plots`` (tools/plots.py) on commit
1af4b37, whose netlists and benches are those of commit a6e6438, from the
ac, noise, sp, wake, mode and listen-mode benches on the extracted core. NF
is computed by meas/noise_figure.py and S11 and K by meas/twoport.py. The S11
curve of the sp bench, whose ports are coupled through 10 nF, reads 0.2 to
1.3 dB below the judged figure of the ac bench behind the 100 pF DC block,
and the plot also draws the ac bench's curve at tt.

.. image:: plots/kerf_lna_nf.png
.. image:: plots/kerf_lna_gain.png
.. image:: plots/kerf_lna_s11.png
.. image:: plots/kerf_lna_stability.png

4.6 Cancellation and coupling corners
-------------------------------------

Two checks of the project's own hold the properties that set the design
apart. The cancel bench injects an AC test current at Y, standing for M1's
drain noise, and gives the residue that reaches rfout, referred to X and
divided by the current's own share at X. The residue is 0 when
gm2/gm3 = 1 + R_F/RS and 1 with no cancelling path, and the board's DC block
and pad alone leave about 0.05. The ac bench also gives the drop from the
band's greatest gain to the gain at 30 MHz and the low -3 dB corner of the
whole amplifier. The table gives both at every corner and mode, from the run
on commit a6e6438. Each figure is a binding row, with a bound set about 1.35
times over the clean worst for the residue and at 0.5 dB for the drop
(doc/design_notes.rst, note 32).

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
and listen_sp benches' operating points, extracted core, commit a6e6438).
The level follows the follower's gate, which sits near vdd, so it moves with
the supply and the threshold. It rises in listen mode, where the follower
carries less current, so the mixer's input sees a step of 61 to 101 mV at
each mode change.

=========  ===============  ===============
Corner     Full mode (V)    Listen mode (V)
=========  ===============  ===============
tt         0.490            0.569
ss_cold    0.354            0.415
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
table gives them at every corner, extracted, from the run on commit a6e6438.

===================================  ===========  =========  =========  =========  =========  =========
Characteristic                       Limit        tt         ss_cold    ss_hot     ff_cold    ff_hot
===================================  ===========  =========  =========  =========  =========  =========
Supply power (mW)                    8 max        7.68
Supply current (mA)                               6.40       4.04       5.48       7.28       9.37
Noise figure, worst (dB)             4.0 max      3.02       3.05       3.34       2.96       3.02
Noise figure, 10 mismatch samples    4.0 max      3.09
Gain, least (dB)                     9 to 18      13.65      12.39      13.44      13.65      14.51
Gain, greatest (dB)                  9 to 18      14.27      13.23      14.30      14.10      14.96
S11, worst (dB)                      -7 max       -11.37     -9.52      -8.87      -13.90     -12.82
S12, worst (dB)                                   -41.6      -40.4      -40.6      -42.7      -42.9
S22, worst (dB)                                   -14.0      -11.7      -12.5      -15.1      -15.5
Rollett K, least                     1 min        4.94       5.54       4.70       5.24       4.56
Current after start-up (mA)          2 min        6.40       4.04       5.48       7.28       9.37
Mode change, settled (us)            1 max        0.078      0.078      0.157      0.059      0.078
Wake-up into listen, gain (us)       1 max        0.215      0.353      0.313      0.196      0.176
Wake-up into listen, bias (us)       1 max        0.274      0.490      0.548      0.215      0.215
IIP3, model (dBm)                                 -7.05      -10.00     -7.14      -7.13      -4.36
Model NF error at 868 MHz (dB)                    0.015      0.023      0.017      0.013      0.011
===================================  ===========  =========  =========  =========  =========  =========

The mode bench switches lp under a -40 dBm tone at 101 ns and back at
1601 ns, and compares the macro with two copies held in full and listen
mode in the same transient. The mode change settles within 0.16 us without
the fast-settle hold, so lna_wake does not take part in it
(doc/design_notes.rst, note 31). A wake-up into listen mode is run by the
listen_wake bench, the wake bench with lp high. signoff notes that its
operating point, the power-down state, converged only through ngspice's
transient fallback; the deck prints pd and fs at vdd and rfin at 0.05 to
0.07 V at t = 0 at every corner, which is that state.

The listen-mode IIP3 of the model is -10.00 dBm at ss_cold, with no row of
its own. The input P1dB at tt is -10.16 dBm (section 4.4).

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
mode on the extracted core (commit a6e6438) and the power-down current.

===============================================  ===========  ==============  ==============
Characteristic                                    Limit        tt              Worst
===============================================  ===========  ==============  ==============
Gain within 1 dB of its final value               1 us max     0.215 us        0.294 us (ss_cold)
Output bias within 2% of its final value          1 us max     0.235 us        0.450 us (ss_hot)
ready after release                                            0.437 us        0.437 us
Supply current after start-up, lesser of two      4 mA min     12.94 mA        8.33 mA (ss_cold)
Power-down current, ff_hot, 1.32 V, 85 C          5 uA max                     3.51 uA
===============================================  ===========  ==============  ==============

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
full mode. On the extracted run (commit a6e6438) the gain error is at most
0.043 dB in full mode and 0.069 dB in listen mode, and the S11 error at most
0.16 and 0.34 dB, over the band at every corner. The fit was checked on the
model itself with known parameters (tests/test_model_fit.py).

The table gives the fitted parameters of each corner and mode in that run.

=============  ======  =======  ======  =======  ========  ======  =======  ======  ========  ========
Corner, mode   r_in    c_in     r_out   c_out    v_out_dc  a_v0    f_hp     f_p     k3        e_w
               (ohm)   (pF)     (ohm)   (pF)     (V)               (MHz)    (GHz)   (1/V^2)   (V^2/Hz)
=============  ======  =======  ======  =======  ========  ======  =======  ======  ========  ========
tt             60.8    0.934    36.2    0.947    0.499     -6.02   4.23     9.08    40.2      1.46e-19
ss_cold        69.5    0.960    44.7    0.949    0.361     -5.47   4.01     8.79    90.4      1.58e-19
ss_hot         78.9    0.927    39.2    1.051    0.363     -5.81   2.91     7.21    -39.2     2.14e-19
ff_cold        45.4    0.997    32.9    0.932    0.628     -5.89   6.49     12.75   52.8      1.06e-19
ff_hot         54.2    0.956    30.1    0.960    0.629     -6.37   4.76     9.97    14.3      1.38e-19
tt, listen     71.8    0.885    60.7    0.895    0.586     -5.37   4.20     6.96    51.2      2.56e-19
ss_cold, lst   84.6    0.921    73.7    0.896    0.430     -4.83   3.97     6.26    91.0      2.91e-19
ss_hot, lst    92.5    0.833    68.3    0.917    0.458     -5.42   2.93     5.51    43.3      3.53e-19
ff_cold, lst   54.1    0.967    54.9    0.881    0.713     -5.24   6.38     9.10    66.9      1.91e-19
ff_hot, lst    63.0    0.898    50.8    0.892    0.739     -5.77   4.72     7.88    30.5      2.31e-19
=============  ======  =======  ======  =======  ========  ======  =======  ======  ========  ========

The third-order products have a phase 45 to 73 degrees away from the real
axis, because the 4 MHz second-order products that the coupling networks
pass add to them. A memoryless cubic holds their magnitude only, so the
model's compression of a single tone is not fitted (doc/design_notes.rst,
note 22); section 4.4 gives the transistors' own. Nor does the cubic hold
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

   .model kerf_fit kerf_lna r_in=60.8 c_in=0.934p v_in_dc=0.5336 r_out=36.2
   + c_out=0.947p v_out_dc=0.4985 a_v0=-6.02 f_hp=4.23meg f_p=9.08g k3=40.2
   + e_w=1.46e-19 e_lo=9.40e-4 e_hi=6.34e-39
   .model kerf_listen kerf_lna r_in=71.8 c_in=0.885p v_in_dc=0.5094 r_out=60.7
   + c_out=0.895p v_out_dc=0.5862 a_v0=-5.37 f_hp=4.20meg f_p=6.96g k3=51.2
   + e_w=2.56e-19 e_lo=1.25e-3 e_hi=8.17e-39
   NLNA rfin rfout 0 kerf_fit

The model bench leaves the card of each corner and mode in its run folder
(build/signoff/kerf_lna/spec/model/CORNER/kerf_lna_fit.mod and
kerf_lna_listen_fit.mod). Its decks solve at reltol 1e-7, because the
products of a two-tone sit about 60 dB below the tones. The model has no lp
pin, so a mode change is modelled by a change of card.

9. Planted faults
=================

Each fault below is a patch that ``signoff run`` applies to a copy of the
project, and each is a slip that a designer could make. The table gives what
caught it in the release run on commit a6e6438.

======================  ===========  ====================================================  ============================================
Fault                   Where        Slip                                                  Result
======================  ===========  ====================================================  ============================================
startup_device_missing  circuit      start-up device MS3 left out of the beta multiplier   caught by startup, 0.24 mA at ss_cold
i3_feed_narrow          circuit      vbp2r feed XMO3 at 2 um in place of 20 um             caught by the model's iip3, -14.15 dBm at ss_cold
m5r_source_open         layout       s5r line drawn to the first M5R part only             caught by LVS (signoff/lna_core.toml)
sync_one_flop           logic        pd taken from the first synchroniser flop             caught by the logic testbench, 8 failed checks
rf_half_width           circuit      R_F at half its width, netlist and layout             caught by cancel_960, residue 1.05 at ss_hot
fs3_gate_polarity       circuit      FS3's PMOS driven by fs rather than fs_b              caught by coupling, drop 2.19 dB at ff_hot
======================  ===========  ====================================================  ============================================

rf_half_width and fs3_gate_polarity had passed every row of the
specification, because each leaves a circuit that meets it. The cancellation
and coupling rows of section 4.6 catch them, and no circuit was changed to do
so.

10. Open items
==============

signoff/pending is empty, and ``signoff run signoff/kerf_lna.toml --release``
gave SIGNOFF PASS on commit a6e6438. lna_bias and lna_ctrl are still
simulated from their schematics with estimated wire loads, and the drawing
of the whole macro (design review L4) is the next step.
