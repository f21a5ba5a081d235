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

The core is 203.9 by 132.7 um (doc/plots/lna_core_layout.png, doc/layout_notes.rst).
At typical the macro draws 12.9 mA from 1.2 V.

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
rfin       input      RF       50 ohm input, AC-coupled off chip, DC level 0.48 to 0.59 V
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

The table gives each row at tt, 1.2 V and 27 C. The extracted figures are
from ``signoff run signoff/kerf_lna.toml -j 4`` on commit d1f2ecb, with
lna_core taken from its layout (Magic's capacitance extraction, fingers
joined by tools/merge_fingers.py) and lna_bias and lna_ctrl from their
schematics. The schematic figures are from the same command on commit
47d0ef6, with the kit's junction areas and estimated wire loads. The model
figures are from the Verilog-A model fitted at tt in the extracted run.
signoff's own tables call every one of these rows "met on the schematic",
because two blocks have no layout.

==========================================  ===========  ==============  ==============  ======
Characteristic                              Limit        Schematic       Extracted       Source
==========================================  ===========  ==============  ==============  ======
Noise figure, 300 to 960 MHz, worst         3.3 dB max   2.37 dB         2.21 dB         noise
Noise figure at 300 MHz and 960 MHz                                      2.20, 2.21 dB   noise
Noise figure, worst of 10 mismatch samples  3.3 dB max   2.50 dB         2.26 dB         noise
Voltage gain, rfin pin to loaded rfout      12 to 18 dB  14.64-15.06 dB  15.12-15.41 dB  ac
S11, 300 to 960 MHz, worst                  -7 dB max    -11.26 dB       -13.03 dB       ac
Rollett K, 10 MHz to 10 GHz, least          1 min        3.94            3.94            sp
IIP3, 866 and 870 MHz, from the model       -10 dBm min                  -5.41 dBm       model
Model against transistors, NF at 868 MHz    0.3 dB max                   0.003 dB        model
Transient tone gain after wake-up           12 to 18 dB  14.70 dB        15.17 dB        wake
Supply power, amplifier on                  16 mW max    15.49 mW        15.49 mW        power
==========================================  ===========  ==============  ==============  ======

The transistors' own two-tone IIP3 at tt lies between -6.29 and -5.01 dBm
for -40 to -20 dBm in each tone, and is -5.17 dBm at -40 dBm, against the
model's -5.41 dBm (doc/iip3_transistors.rst, ``make twotone`` on commit
3237b2a, extracted core).

4.2 Over the corners
--------------------

The table gives the extracted figures at every corner, from the same run on
commit d1f2ecb. Gain is given as its least and greatest value in the band.

==================================  =========  =========  =========  =========  =========
Characteristic                      tt         ss_cold    ss_hot     ff_cold    ff_hot
==================================  =========  =========  =========  =========  =========
Noise figure, worst (dB)            2.21       2.16       2.52       2.24       2.32
Gain, least (dB)                    15.12      14.13      14.65      15.04      15.72
Gain, greatest (dB)                 15.41      14.51      15.10      15.24      15.94
S11, worst (dB)                     -13.03     -11.41     -10.14     -14.35     -14.02
Rollett K, least                    3.94       4.29       3.26       4.37       3.75
IIP3, model (dBm)                   -5.41      -9.34      -6.31      -5.39      -0.50
Model NF error at 868 MHz (dB)      0.003      0.008      0.007      0.003      0.002
Tone gain after wake-up (dB)        15.17      14.18      14.71      15.06      15.74
Supply current (mA)                 12.91      8.31       11.05      14.70      18.94
==================================  =========  =========  =========  =========  =========

The least margin is the model's IIP3 at ss_cold, 0.66 dB above its limit
(doc/design_notes.rst, note 23). The transistors' own two-tone there reads
-8.97 dBm with -40 dBm in each tone, but -10.20 dBm with -25 dBm and -10.18
dBm with -22.5 dBm, 0.2 dB below the limit that the model meets, because
higher-order products add to the third-order ones at those levels
(doc/iip3_transistors.rst, ``make twotone`` on commit 3237b2a, extracted
core; doc/design_notes.rst, note 25). The stretch rows are met on the extracted
core: NF 2.21 dB at tt against 2.8 dB, and S11 -10.14 dB at ss_hot against
-10 dB. On the schematic with estimated wire loads the S11 stretch row was
missed, at -9.09 dB at ss_hot.

The supply current is taken in the sp bench at the operating point. Power
is judged at tt alone.

4.3 Curves
----------

The plots below are made by ``make plots`` (tools/plots.py) on commit
31d9f45 from the ac, noise, sp and wake benches on the extracted core. NF
is computed by meas/noise_figure.py and S11 and K by meas/twoport.py. The S11
curve of the sp bench, whose ports are coupled through 10 nF, reads 0.2 to
1.3 dB below the judged figure of the ac bench behind the 100 pF DC block,
and the plot also draws the ac bench's curve at tt.

.. image:: plots/kerf_lna_nf.png
.. image:: plots/kerf_lna_gain.png
.. image:: plots/kerf_lna_s11.png
.. image:: plots/kerf_lna_stability.png

5. Output DC level
==================

rfout is DC-coupled to the mixer, whose input sees the levels below (the sp
bench's operating point, extracted core, commit d1f2ecb). The level follows
the follower's gate, which sits near vdd, so it moves with the supply and
the threshold.

=========  ===============
Corner     rfout DC (V)
=========  ===============
tt         0.490
ss_cold    0.354
ss_hot     0.356
ff_cold    0.618
ff_hot     0.620
=========  ===============

At 1.08 V and 85 C the level leaves M2a and M2b only the sum of their
saturation voltages, and M2b sits at the edge of triode there (design review
P2, doc/crossings.rst). Every row holds at that corner.

6. Power-down and wake-up
=========================

When pd_req rises, pd and fs rise at once without a clock, and the bias,
the core and the fast-settle switches go to their power-down state. When
pd_req falls, pd falls after a two-flop synchroniser, fs holds the coupling
networks in their fast-settle state for 8 clock cycles (250 ns at 32 MHz),
and ready rises 4 cycles after fs falls. The wake bench runs the whole
circuit with the sequencer in d_cosim from the power-down operating point and
releases pd_req just after a clock edge. The table gives its figures on the
extracted core (commit d1f2ecb) and the power-down current.

===============================================  ===========  ==============  ==============
Characteristic                                    Limit        tt              Worst
===============================================  ===========  ==============  ==============
Gain within 1 dB of its final value               1 us max     0.196 us        0.274 us (ss_cold)
Output bias within 2% of its final value          1 us max     0.215 us        0.411 us (ss_hot)
ready after release                                            0.437 us        0.437 us
Supply current after start-up, lesser of two      4 mA min     12.91 mA        8.31 mA (ss_cold)
Power-down current, ff_hot, 1.32 V, 85 C          5 uA max                     3.41 uA
===============================================  ===========  ==============  ==============

The start-up figure is the lesser of a 20 us supply ramp and a start from the
zero-current state of the beta multiplier with the supply up.

.. image:: plots/kerf_lna_wake.png

The sequencer passes its self-checking Icarus testbench (27 checks) and its
reset test with no unknown output, and after the stock OpenROAD flow on the
kit, at slow and fast corners with a 5% derate, it has 0.125 ns of slack
(hold, fast corner) and no routing or antenna violation. The flow, its
settings and its results are in doc/flow.rst.

7. Model
========

7.1 Equations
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

7.2 Fit
-------

The model bench (``python3 -m model.bench``, a command bench of
signoff/kerf_lna.toml) runs at each corner on the very netlists that signoff
simulates, fits the parameters and then simulates the model. Nothing is kept
between runs. From the transistors it takes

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
and its errors against the transistors. On the extracted run (commit
d1f2ecb) the gain error is at most 0.043 dB and the S11 error at most 0.16 dB
over the band at every corner. The fit was checked on the model itself with
known parameters (tests/test_model_fit.py).

The table gives the fitted parameters at each corner of that run.

=========  ======  =======  ======  =======  ========  ======  =======  ======  ========  ========
Corner     r_in    c_in     r_out   c_out    v_out_dc  a_v0    f_hp     f_p     k3        e_w
           (ohm)   (pF)     (ohm)   (pF)     (V)               (MHz)    (GHz)   (1/V^2)   (V^2/Hz)
=========  ======  =======  ======  =======  ========  ======  =======  ======  ========  ========
tt         60.8    0.934    36.3    0.946    0.499     -6.01   4.23     9.07    40.2      1.47e-19
ss_cold    69.5    0.960    44.7    0.948    0.362     -5.46   4.00     8.78    90.6      1.58e-19
ss_hot     79.0    0.927    39.3    1.048    0.363     -5.81   2.91     7.20    -39.1     2.15e-19
ff_cold    45.5    0.997    33.0    0.932    0.628     -5.88   6.48     12.74   52.9      1.06e-19
ff_hot     54.3    0.956    30.1    0.960    0.630     -6.36   4.76     9.96    14.3      1.39e-19
=========  ======  =======  ======  =======  ========  ======  =======  ======  ========  ========

The third-order products have a phase 45 to 73 degrees away from the real
axis, because the 4 MHz second-order products that the coupling networks
pass add to them. A memoryless cubic holds their magnitude only, so the
model's compression of a single tone is not fitted (doc/design_notes.rst,
note 22). Nor does the cubic hold the fifth- and higher-order products: at
ss_cold the transistors read up to 0.86 dB below the model's IIP3 with -25 to
-22.5 dBm in each tone (doc/iip3_transistors.rst, note 25), so a level plan
that drives the amplifier above -30 dBm in each tone should take the
transistors' figures.

7.3 Use
-------

Build the model with ``make model``, load it in the deck's control block
with ``pre_osdi build/model/kerf_lna.osdi``, and place it as an OSDI device:

::

   .model kerf_fit kerf_lna r_in=60.8 c_in=0.934p v_in_dc=0.5335 r_out=36.3
   + c_out=0.946p v_out_dc=0.4988 a_v0=-6.01 f_hp=4.23meg f_p=9.07g k3=40.2
   + e_w=1.47e-19 e_lo=9.42e-4 e_hi=6.36e-39
   NLNA rfin rfout 0 kerf_fit

The model bench leaves the card of each corner in its run folder
(build/signoff/kerf_lna/spec/model/CORNER/kerf_lna_fit.mod). Its decks solve
at reltol 1e-7, because the products of a two-tone sit about 60 dB below the
tones.

8. Planted faults
=================

Each fault below is a patch that ``signoff run`` applies to a copy of the
project, and each is a slip that a designer could make. The table gives what
caught it in the run on commit d1f2ecb.

======================  ===========  ====================================================  ==========================================
Fault                   Where        Slip                                                  Result
======================  ===========  ====================================================  ==========================================
startup_device_missing  circuit      start-up device MS3 left out of the beta multiplier   caught by startup, 0.24 mA at ss_cold
i3_feed_narrow          circuit      vbp2r feed XMO3 at 2 um in place of 20 um             caught by the model's iip3, -14.15 dBm at ss_cold
m5r_source_open         layout       s5r line drawn to the first M5R part only             caught by LVS (signoff/lna_core.toml)
sync_one_flop           logic        pd taken from the first synchroniser flop             caught by the logic testbench, 8 failed checks
rf_half_width           circuit      R_F at half its width, netlist and layout             missed (S11 -7.36 dB at ss_hot), listed
fs3_gate_polarity       circuit      FS3's PMOS driven by fs rather than fs_b              missed (gain moves by about 0.3 dB), listed
======================  ===========  ====================================================  ==========================================

The two missed faults stay in signoff/pending as listed misses. In the run
on commit d1f2ecb the build of fs3_gate_polarity failed, because two layout
builds at once broke each other's temporary file in the kit's PCell library
(doc/design_notes.rst, note 24). After the layout script was mended, the CI
run on a clean clone of commit b1b7997 built it, and no gain item failed, so
it stands as a listed miss.

9. Open items
=============

signoff/pending holds the two missed faults above and nothing else. No row
is out of reach.
