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

8. Start-up bench that could not fail
=====================================

The start-up bench ramped the supply over 20 us and read the supply current.
A beta multiplier in ngspice starts from leakage on such a ramp, so the row
passed with or without the start-up device. The bench now also holds a second
copy of the macro and board on a supply that is up from t = 0, with nb at 0 V
and pb at vdd, the zero-current state of the loop. idd_ma is the lesser of the
two currents (idd_ramp_ma and idd_zero_ma).

The first form set that state with .ic and uic. Every node without an .ic then
started at 0 V, and the first step drove pb to 0.13 V within 0.2 ns at
ss_cold, so the circuit without MS3 started at every corner. The bench now
uses .ic without uic. The two nodes are held only in the operating point,
every other node starts at its level for that state, and the loop is let go
at t = 0.

The known answer is the planted fault tests/faults/startup_device_missing.patch,
which removes MS3. The table gives idd_ma at each corner from
``signoff sim signoff/kerf_lna.toml startup --corner C`` with the bench of
commit 366ad0b, on the schematic, for the circuit as drawn and for a copy with
the fault applied.

.. list-table::
   :header-rows: 1

   * - Corner
     - Circuit as drawn
     - Without MS3
   * - tt
     - 12.58 mA
     - 12.58 mA
   * - ss_cold
     - 9.58 mA
     - 0.242 mA
   * - ss_hot
     - 9.17 mA
     - 9.17 mA
   * - ff_cold
     - 18.31 mA
     - 0.388 mA
   * - ff_hot
     - 17.36 mA
     - 17.36 mA

In the two failing corners the ramped copy still started (9.60 mA and
18.31 mA), so only the zero-current copy tells the stuck bias apart. With the
same bench run to 500 us, the faulted copy stayed at 0.242 mA at ss_cold and
started from leakage after about 45 us at ff_cold. In the circuit as drawn
the zero-current copy reached 2 mA 51 ns after t = 0 at ss_cold.

9. Wake from a short power-down
===============================

The wake bench started from the enabled operating point, because a d_cosim
bridge gives 0 V there, and held power-down for only 507 ns. Node X then sat
at 0.30 V at tt and 0.41 V at ss_cold at release, against 0.05 V after a long
power-down. The DC block and C2, which hang on X, were short of their
power-down charge by as much, so their recharge from a long power-down was
never run.

The sequencer's pd and fs now pass through kit OR gates (sg13g2_or2_1) whose
other input is a bench pulse that is high at t = 0 and falls at 50 ns, while
the sequencer holds both lines high. The operating point is therefore the long
power-down state. pd_req is released 1 ns after the clock edge at 100 ns. The
run prints X, pd and fs at t = 0 and the least level of pd and fs before
release. At tt X is 0.049 V at t = 0 and 0.045 V at release, and at ss_cold
0.088 V and 0.083 V, and pd and fs stay within 2 mV of vdd.

The table compares the two start states, each from
``signoff sim signoff/kerf_lna.toml wake --corner C`` on the schematic, the
new one with the bench of commit e51d7fc and the old one with that of commit
366ad0b.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, old
     - tt, new
     - ss_cold, old
     - ss_cold, new
   * - gain_db
     - 14.29 dB
     - 14.29 dB
     - 13.27 dB
     - 13.27 dB
   * - gain_settle_us
     - 0.196 us
     - 0.196 us
     - 0.255 us
     - 0.274 us
   * - bias_settle_us
     - 0.215 us
     - 0.215 us
     - 0.313 us
     - 0.333 us
   * - ready_us
     - 0.437 us
     - 0.437 us
     - 0.437 us
     - 0.437 us

At ss_cold X must now climb 0.51 V instead of 0.18 V, and it reaches its final
0.595 V about one 20 ns window later, so both settling times grow by one
window. At tt the change stays within the window. Both rows keep more than
0.6 us of margin.

The shorter lead-in removes 21% of the time points but less of the run time,
because the steps after release cost the most. At tt the new deck took 88 s
of wall time against 101 s for the old one when each ran alone, and 119 s
against 124 s when they ran side by side. The new deck took 98 s at ss_cold.
Run times on this machine vary by a quarter from run to run.

10. Noise source at 317 K
=========================

The noise bench gave its 50 ohm source ``temp=16.85`` to set it at 290 K.
ngspice-45 makes a resistor's noise at its instance temperature plus
300.15 K, so the source sat at 317 K at every corner and every NF figure was
high by 0.093 in F (2.58 dB printed at tt, 3.08 dB at ss_hot). The source
resistor is now silent (``noisy=0``) and the bench computes
F = 1 + inoise^2/(4 k 290 RS). The same lines were run in plain ngspice on two
decks with known answers, tests/cases/noise_matched.sp (a silent 50 ohm source
into a silent 50 ohm load, 0.000 dB) and tests/cases/noise_attenuator.sp (a
matched 6.02 dB pi pad at 290 K, 6.021 dB at every point from 300 to
960 MHz). tests/test_noise_formula.py runs both and checks that they carry the
bench's own lines. On the first circuit the corrected bench gave 2.35 dB at
tt (``signoff sim signoff/kerf_lna.toml noise --corner tt``, commit 3a5eaaf,
schematic).

11. gm falling with temperature
===============================

With R_B in rsil alone, gm1 was 19.2 mS at tt, 21.2 mS at tt and -40 C and
17.8 mS at tt and 85 C (sp bench with ``--at temp=-40,27,85``, commit
3a5eaaf, schematic), and 14.1 mS at ss_hot, where S11 was -8.0 dB. With R_B
in rppd alone the slope turned over, 17.5, 18.9 and 19.8 mS. R_B is now about
a third rsil and two thirds rppd in series, which gave 22.5, 22.9 and 22.6 mS
over the same temperatures once M1's feed had been raised (commit 15bfc39).

12. Cascode bias that did not track
===================================

After R_B was changed, the sp and ac benches gave 12.6 dB of least gain at
ss_cold and 12.4 dB at the ss_hot crossing with bcs passives. An operating
point at each corner showed that the long vcas diode (4 um by 8 um) moved
against M2b's own Vgs: M2b had 0.09 V of drain voltage against 0.19 V of
saturation voltage at ss_hot, while M2a had 0.13 V against 0.14 V at ss_cold.
vcas now comes from a minimum-length diode, 1 um wide at 80 uA, which runs
about four times as dense as M2b and tracks it. M2a's drain voltage became
0.20, 0.19 and 0.17 V at tt, ss_hot and ss_cold, the least gain at the five
corners rose to 13.71 dB (ss_cold) and at the crossings to 13.03 dB
(ss_hot_bcs), as doc/crossings.rst records for commit 15bfc39.

13. Gain low in its window
==========================

The first circuit sat at 14.24 to 14.65 dB at tt and 13.13 dB at ss_hot. M1's
feed was widened from 8 um to 11 um, which raised M1 to 2.0 mA and gm1 to
22.9 mS, and the gain at tt to 14.54 to 14.96 dB with supply power of
15.35 mW (power bench at tt, commit 15bfc39, schematic). A wider follower, tried
first, raised rfout by 40 mV but lowered the gain by 0.4 dB and raised NF at
ss_hot to 2.86 dB, because gm3 grew against gm2, and it was dropped. Doubling
M5's degeneration raised I3 through the replica's end resistance and lowered
the gain at the ss_hot crossing to 12.0 dB, and it was dropped too. M1 was
later set back to 1.8 mA and widened to 150 um, for the headroom of note 16.

14. Fingers extracted as separate devices
=========================================

Magic writes each finger of a drawn MOS as a device of its own (w = 5 um,
ng = 1), 548 in lna_core. The kit's model divides its outer fringe term by
ng, so a lone finger keeps the whole term, and the split netlist carries the
fringe of every finger. In plain ngspice at tt with the gate and drain at
0.55 V, the gate capacitance of M1 (150 um in 30 fingers, pre_layout=0) was
122 fF as one device with ng = 30, against 180 fF as 30 devices of one finger
and 178 fF for the schematic's device (pre_layout=1). The ac bench at tt on
commit 95ad126 gave the figures below.

.. list-table::
   :header-rows: 1

   * - Core
     - Gain (dB)
     - S11 (dB)
     - Cx (pF)
   * - schematic, no wire loads
     - 14.89 to 15.18
     - -11.46
     - 1.505
   * - extracted, fingers apart
     - 14.59 to 15.01
     - -10.86
     - 1.631
   * - extracted, fingers joined
     - 15.12 to 15.41
     - -13.03
     - 1.141

The wake bench, which holds two macros, did not finish at tt within 15 minutes
on the split netlist, against 160 s with the fingers joined. The
main configuration therefore simulates the core from
build/extracted/lna_core_joined.spice, which ``make extracted`` writes from
``signoff extract signoff/lna_core.toml lna_core`` with tools/merge_fingers.py.
It joins the fingers that share all four nets, width and length into one
device with ng fingers and summed junction areas, which is the kit's own
model of a multi-finger device. M2A and M5 are drawn as eight PCells each, so
the joined device counts one outer fringe where the layout has eight, about
14 fF on g2 at tt. Every wiring capacitor of the extraction is kept.

15. Saturation margin of the probe bench
========================================

The probe bench prints each device's drain voltage less the kit's saturation
voltage (vdss). Before that margin was used, it was run through ``signoff
sim`` at tt on a scratch deck with known answers. Diode-connected 10 um by
0.13 um NMOS and PMOS devices at 100 uA read +0.363 V and +0.375 V, and the
same devices with 10 mV across them -0.183 V and -0.193 V. The kit gives the
PMOS vds and vdss as positive magnitudes, so one formula serves both types.
In a drain sweep of the NMOS at a gate voltage of 0.6 V the margin crossed
zero at 0.193 V of drain voltage, where gds had fallen from 2.55 mS to
0.26 mS. The deck was not kept.

16. Bias feeds in triode at 1.08 V and 85 C
===========================================

The bias change of notes 11 and 13 raised the loop current at hot corners
and M1's feed by a third. An operating-point deck at the five corners and
four crossings (a design aid, not committed, run with ``signoff sim`` on the
netlist of commit 15bfc39) printed each device's drain voltage less its
saturation voltage. At ss_hot the M4 replica's feed XMON had -75 mV, the vcas
feed XMOC -30 mV and MN2 +49 mV, and at the ss crossing with bcs passives
MN2 went to -38 mV. The NMOS and PMOS halves of the beta multiplier and
every PMOS mirror were doubled in width with R_B lowered to 2.4 kohm, which
lowers their overdrive, and M1 went back to 1.8 mA at 150 um. On commit
47d0ef6 the same deck gave XMON -2 mV, XMOC +27 mV, MN2 +201 mV and M4
+122 mV at ss_hot. The probe bench now prints these margins at every corner
and crossing (doc/crossings.rst).

17. Start-up device left on at ss_cold
======================================

The same deck showed the start-up node st at 0.39 V at ss_cold, where MS2's
gate (nb, about 0.51 V) sits near the cold threshold and MS2 could not hold st
against MS1. MS3 then added current to the loop. MS2 was widened from 2 um to
8 um and MS1 lengthened from 8 um to 16 um, after which st read 4 mV or less
at every corner and the loop current at ss_cold fell from 28.7 uA to
27.3 uA. The start-up bench and its planted fault still gave a started bias
and a stuck one at ss_cold (note 8).

18. Known answers of the measurement scripts
============================================

Each script in meas/ was run once on a circuit with a known answer before a
bench figure was taken from it. Every run below is ngspice-45 in batch mode on
a deck in tests/cases/ (the noise decks with a wrdata line added), read through
the script's command line, with the scripts of commit bff97da. The pytest
tests repeat these runs. The table gives what each run read.

.. list-table::
   :header-rows: 1

   * - Script and deck
     - Circuit
     - Known answer
     - Read
   * - noise_figure, noise_attenuator.sp, ``--band 300e6 960e6``
     - 150, 37.5 and 150 ohm pi pad between 50 ohm ends, at 290 K
     - 6.0206 dB, the pad's loss
     - nf_db = 6.0206
   * - noise_figure, noise_matched.sp, ``--band 300e6 960e6``
     - silent 50 ohm load
     - 0 dB
     - nf_db = 0
   * - intercept, intercept_cubic.sp, 100 to 350 ns
     - two 5 mV tones at 866 and 870 MHz through 5 x - 20 x^3
     - 0.57735 V small-signal, 0.577285 V with the tones' own compression
     - iip3_amplitude = 0.577285, iip3_dbm = -0.79279
   * - twoport, twoport_amp.sp, ``--input-port 1``
     - 60 ohm input shunt, 1 kohm feedback, 50 mS into 300 ohm and 1 pF
     - S from the nodal admittances
     - k_min = 4.12472, mu_min = 1.48721, s11_db = -35.5488, S21 5.8962 to
       6.14697 dB
   * - twoport, twoport_amp_swapped.sp, ``--input-port 2``
     - the same network with its port numbers exchanged
     - the same figures
     - the same figures, to all six digits
   * - twoport, twoport_amp_swapped.sp, ``--input-port 1``
     - the same, read from the wrong side
     - the same K, the output's reflection and the reverse gain
     - k_min = 4.12472, mu_min = 5.45714, s11_db = -4.52301, S21 -27.9077 to
       -27.657 dB

The S-parameters of twoport_amp.sp agree with those computed from its nodal
admittances within 1e-7, and the Touchstone file that ``wrs2p`` writes in the
same run, which orders a two-port S11, S21, S12, S22, reads the same within
1e-6.

Two failures were met on the way. The cubic deck at ngspice's default
tolerances read 0.59877 V, 3.7% high. Newton's iteration stops within reltol
of the 25 mV output, which is larger than the 1.9 uV products, so the deck
now sets reltol=1e-9 and vntol=1e-12. A two-tone transient of the amplifier
needs the same care before its products are trusted. Then a synthetic cubic
with a square term of 30 x^2 added read 12% low over a window of three beat
periods (750 ns) and 22% low over one, because its second-order products
leaked into the third-order ones.
intercept.py now fits every product up to third order at once, at the
record's own time points weighted by the time each stands for, and reads
that record within 0.1%.

19. Flow figures on known answers
=================================

Before the figures of the flow bench were trusted, flow/run_flow.py was run
on commit 7ef00d0 on two cases whose answer was known, each in a work folder
of its own. With the clock at 1 ns (``--period 1 --out build/flow_1ns``) setup
must fail, because the 8 ns output budget alone exceeds the period. An output
path must then keep 1 - 0.25 - 8 ns less its arrival, about 0.76 ns at slow,
so near -8.0 ns. With detailed routing stopped after its second iteration
(``--set DETAILED_ROUTE_END_ITERATION=1 --out build/flow_iter1``) the router
ends with violations left, and the count must be the router's last one in its
log. The table compares both with the run of the flow bench (``signoff sim
signoff/kerf_lna.toml flow``) on the same commit, all on the routed layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Flow bench
     - 1 ns clock
     - Routing stopped
   * - Setup slack, slow
     - 22.182 ns
     - -8.008 ns
     - 22.182 ns
   * - Hold slack, slow
     - 0.372 ns
     - 0.242 ns
     - 0.374 ns
   * - Setup slack, fast
     - 22.666 ns
     - -7.564 ns
     - 22.667 ns
   * - Hold slack, fast
     - 0.125 ns
     - 0.072 ns
     - 0.126 ns
   * - slack_ns
     - 0.125
     - -8.008
     - 0.126
   * - violations
     - 0
     - 0
     - 3

At 1 ns the worst path was the fs flop to the fs output at slow, with an
arrival of 0.758 ns, so the slack is the one expected. The recovery paths of
pd_req and rst_n gave -2.651 ns there, and the flow's own report of the worst
path between flops gave -0.56 ns, so setup failed inside the block too. In the
stopped run the router's log ended at "Number of violations = 3", and
5_route_drc.rpt listed three Metal Spacing violations on Metal3. In every run
the worst slack of the corner report agreed with the flow's own worst setup
and hold slack in 6_report.json.

20. Power grid wider than the first core
========================================

The first flow run, at 35% utilisation, stopped in the power grid step with
PDN-0185, insufficient width (39.36 um) for the stock grid's TopMetal1 straps,
whose total width is 40.0 um at an offset of 13.6 um. The utilisation was
lowered to 15%, which gives a core of 60.00 by 56.70 um in a die of 95.54 by
95.54 um, and the flow then ran to the end. The design has only 33 cells, so
the stock grid was kept rather than a grid of its own.

21. Routed netlist in the testbench
===================================

The first run of tb/lna_wake_tb.sv on the routed netlist stopped in Icarus
twice. The kit's cell models use the primitives of sg13g2_udp.v, which must
be compiled with them (ihp_dff_r was missing). The testbench then failed to
elaborate, because it overrides SETTLE_CYCLES and READY_CYCLES and the
netlist has no parameters. The routed module is now renamed lna_wake_routed
in the work folder, and flow/lna_wake_shell.sv takes the parameters and stops
the run unless they equal the counts the netlist was built with (8 and 4).
The testbench then gave 27 checks passed, 0 failed and 0 unknown outputs.

22. Model bench on a known model
================================

Before the model bench's figures were trusted, its fit was run on a circuit
whose parameters are known: the Verilog-A model itself, with a card of
invented values (r_in 58 ohm, c_in 1.1 pF, r_out 40 ohm, c_out 0.8 pF, a_v0
-5.5, f_hp 5 MHz, f_p 8 GHz, k3 +30 and -30 per V^2 and a noise density with
all three terms) standing in for the transistors. The same decks and fit
then gave every port and gain parameter within 1%, k3 with its sign within
3% and the noise density within 1% over the band (tests/test_model_fit.py,
run on commit 1cfcbb6, which repeats this on every CI run). The intercept
and noise figure scripts that the bench reads were checked on their own
known answers (note 18).

Three failures were met on the way.

- OpenVAF compiled laplace_nd with a numerator that starts with 0, such as
  {0, 1/w} for a high-pass, without complaint, and the model then gave no
  AC output at all. The high-pass is written as the input less its
  low-passed part.
- The third-order term was first fitted from the compression of one tone at
  868 MHz at three levels (-45, -30 and -25 dBm). At tt the extracted core
  gave k3 = +16.6 per V^2 and the model an IIP3 of -1.6 dBm, while a two-tone
  at 866 and 870 MHz on the same transistors gave -6.0 dBm (-25 dBm in each
  tone) and -5.5 dBm (-30 dBm). The second-order products at the 4 MHz
  spacing, which the coupling networks pass in part (C2R2 near 3.5 MHz,
  C3R3 near 9 MHz) and one tone never makes, add to the third-order
  products. The third-order products of a transistor two-tone at the
  specification's spacing are now referred to the pin and fitted, and the
  worse of the two products sets k3. Its phase lies 45 to 73 degrees away
  from the real axis at the five corners, which is the memory that a
  memoryless cubic cannot hold, so the
  model's own compression of one tone is not fitted.
- The first single-tone records read a gain that fell from 5.74 to 5.00 as
  the tone fell to -55 dBm. The window's edges were not snapped to whole
  periods, so the bias level leaked into the tone's bin. The bench now
  reads tones with meas/intercept.py, which fits the bias with the tones.

The transistors' two-tone runs at the sign-off options (reltol 1e-4): the
same run at reltol 1e-6, vntol 1 nV and abstol 1 fA gave k3 40.16 per V^2
against 40.25 at tt, 0.2% apart. The model's runs are solved at reltol 1e-7,
because its products sit about 60 dB below its tones.

23. IIP3 margin at ss_cold
==========================

The model bench on the extracted core gives an IIP3 of -9.35 dBm at ss_cold
against a limit of -10 dBm, the least margin of any row (commit 1cfcbb6, all
five corners). The coupling corners were moved once, on the schematic at
ss_cold, to see whether the 4 MHz products could be kept out of M2a and M3.
The table gives the model bench's IIP3 for each netlist.

=====================================  ==========  ===========
Netlist (schematic, ss_cold)           IIP3 (dBm)  NF (dB)
=====================================  ==========  ===========
As drawn                               -8.53       2.21
R2 four times longer (0.9 MHz)         -8.91       2.19
R3 four times longer (2.3 MHz)         -8.46       2.21
R2 a quarter (14 MHz)                  -7.57       2.32
R3 a quarter (36 MHz)                  -8.77       2.22
=====================================  ==========  ===========

No change moved the IIP3 by more than 1 dB, and the one that helped most
raises R2's noise share and costs 0.1 dB of NF. The netlist was left as
drawn. Which device sets the products at ss_cold was not isolated further.

24. Parallel layout builds
==========================

In ``signoff run signoff/kerf_lna.toml -j 4`` on commit d1f2ecb the build of
the fault fs3_gate_polarity stopped in layout/lna_core.py with
FileNotFoundError on /tmp/via_stack_code_pre.py, while rf_half_width built
its own copy of the layout at the same time. The kit's PCell library writes
that file under a fixed name in the temporary folder and deletes it after
import, so two builds at once remove each other's file. The layout script now
gives the library a temporary folder of its own, and two builds started
together both wrote the core with its 65 instances and the same bounding box.

25. Transistor intercept against tone level
===========================================

The transistors' two-tone at ss_cold, run once through the same bench as
``make twotone`` with -25 dBm available in each tone, gave an IIP3 of -10.20
dBm, below the specification's -10 dBm, while the model bench gives -9.34 dBm
there. The record of ``make twotone`` had held only tt and ss_hot at that one
level, so the corner of least margin had no transistor figure.

Cause: an intercept read at one level holds the fifth- and higher-order
products as well as the third. On the extracted core at ss_cold the figure
read falls from -8.97 dBm with -40 dBm in each tone to -10.20 dBm at -25 dBm,
so the products grow faster than the third power of the tones there, and it
rises to -8.34 dBm at -20 dBm. At tt it falls from -5.17 to -6.29 dBm (at
-22.5 dBm); at ss_hot it rises from -6.68 to -5.07 dBm. The model's k3 is
fitted at -30 dBm in each tone, where the transistors read -9.41 dBm at
ss_cold against the model's -9.34 dBm. At ss_hot the transistors' figure at
-40 dBm is 0.37 dB below the model's.

Solver check: at ss_cold, on the same netlists (commit 261d6b5; no netlist
changed since), the same decks at reltol 1e-5, vntol 1 nV and abstol
10 fA gave -8.97, -9.08 and -10.21 dBm at -40, -35 and -25 dBm, against -8.97,
-9.08 and -10.20 dBm at the sign-off options. The tone levels are checked by
tests/test_twotone.py: each source's available power is the level that it
names, and -30 dBm is the model bench's own tone. The intercept script was
checked on its known answers before (note 18).

Fix: ``make twotone`` now runs tt, ss_cold and ss_hot at seven levels from
-40 to -20 dBm, four ngspice runs at once, and says at which corners and
levels the transistors' figure lies below the limit (doc/iip3_transistors.rst,
commit 3237b2a). The circuit is unchanged. The specification's IIP3 row is
judged on the model and is met at every corner; the transistors' figure with
-25 to -22.5 dBm in each tone at ss_cold is 0.2 dB below its limit. Which
device sets the higher-order products at ss_cold was not isolated.

26. Listen-mode segment sized from the square law
=================================================

The listen mode raises R_B by a series segment of the same rsil and rppd mix,
shorted by XMLS in full mode. A first segment of 0.6 times R_B's lengths, about
1.6 times R_B in all, was expected to halve the current. The listen_power
bench at tt gave 8.73 mW against 15.37 mW in full mode, a ratio of 0.57, and
a segment of 0.9 gave 7.21 mW and one of 1.2 gave 6.15 mW (``signoff sim
signoff/kerf_lna.toml listen_power --corner tt``, extracted core, on the
netlist of commit 5f5ace6 with only the segment's lengths changed).

Cause: the beta multiplier runs in moderate inversion, where its current
falls more slowly than 1/R_B^2.

Fix: the segment is sized from the simulated current. It is 0.9 times R_B's
lengths, because the listen-mode share of M1's feed (note 29) adds current
back, and the mode gives 7.68 mW at tt (commit 5caa72d).

27. Start-up sense left on in listen mode
=========================================

In listen mode nb falls, and the start-up sense MS2 (8 um) no longer pulled
st down at ss_cold. The startup bench printed st at 0.43 V after start-up at
ss_cold in listen mode against 0.03 V in full mode, and the listen-mode
supply current there was 4.97 mA, of which MS3 fed the loop a share (``signoff
sim signoff/kerf_lna.toml listen_startup --corner ss_cold``, extracted core,
commit 5f5ace6).

Cause: MS1 and MS2 were sized for the full-mode nb, with little margin at
ss_cold (note 17).

Fix: MS2 is 24 um. st sits at 0.20 V at ss_cold in listen mode and 0.006 V in
full mode, MS3 carries 0.6 nA against the loop's 12.2 uA in listen mode, and
the listen-mode current at ss_cold is 4.03 mA (startup and probe benches,
commit beef307, probe on the schematic). The start from the zero-current
state is run in both modes by the startup and listen_startup benches.

28. M2a at the edge of triode in listen mode
============================================

The probe bench in listen mode gave M2a a drain margin (vds less vdsat) of
4.9 mV at ss_hot, 14 mV at tt and 18 mV at ss_cold, against 20 to 30 mV in
full mode (``signoff sim`` of the probe bench with lp high, schematic, commit
5f5ace6).

Cause: vcas comes from a minimum-length diode run about six times as dense
as M2b. At half the current its Vgs falls faster than M2b's, so M2a's drain
falls with it, while rfout rises and leaves M2b 0.12 V to spare.

Fix: the diode's source returns through XRCS, about 50 mV at the listen-mode
current, which XMCS shorts in full mode. In listen mode M2a now has 52 mV and
M2b 73 mV at ss_hot, 38 and 140 mV at ss_cold and 55 and 211 mV at tt; full
mode keeps 22 and -26 mV at ss_hot as before (design review P2).

29. Listen-mode match at ss_hot
===============================

With every current halved, listen_ac gave S11 -7.55 dB at ss_hot on the
joined extraction, and -6.96 dB on signoff's own split extraction (``signoff
sim`` of listen_ac on signoff/kerf_lna.toml and, with signoff/lna_core.toml's
split view, on a configuration that includes that file, commit e39a89d).
gm1 was 11.5 mS there against 17.7 mS in full mode.

Cause: gm1 sets the input resistance, and at half the current the
input resistance at ss_hot rose towards 90 ohm.

Fix: a listen-mode share of M4's feed (XMONL with its switch XMML) keeps M1
near 0.7 of its full-mode current, and a longer R_B segment takes the extra
current back from the other branches. At the same power target S11 at ss_hot
is -8.86 dB joined and -8.07 dB split, and NF there 3.34 dB against 3.40 dB
(commit beef307). The cancellation does not depend on gm1.

30. Full-mode IIP3 after the listen-mode switches
=================================================

With the listen mode built, the model bench gave a full-mode IIP3 of
-9.38 dBm at ss_cold, against -9.34 dBm on commit bd1b86a, whose margin the
full mode must keep. The table gives the model bench at ss_cold in full mode
on each netlist (``signoff sim signoff/kerf_lna.toml model --corner ss_cold``,
extracted core; commit bd1b86a, then beef307 with the changes named).

========================================================  ==========  ============
Netlist                                                   IIP3 (dBm)  Power, tt
========================================================  ==========  ============
bd1b86a, before the listen mode                           -9.3447     15.49 mW
beef307 (XMLS 80 um, XMCS 24 um)                          -9.3765     15.43 mW
beef307, XMCS 96 um                                       -9.3712
beef307, XMLS 320 um                                      -9.3583
beef307, MS2 back to 8 um                                 -9.3764
XMLS 160 um, XMCS 96 um, XRBP 11.37 um                    -9.3473     15.49 mW
XMLS 160 um, XMCS 96 um, XRBP 11.34 um                    -9.3355     15.52 mW
========================================================  ==========  ============

Cause: XMLS's on-resistance, near 8 ohm at tt at 80 um, adds to R_B in full
mode and lowers every current by about 0.4%.

Fix: XMLS is 160 um (3.9 to 5.4 ohm over the corners, probe bench), XMCS
96 um, and XRBP is shortened from 11.40 to 11.34 um, so the full-mode current
is back to its old value (commit 5caa72d).

31. Mode change without the fast-settle hold
============================================

The listen mode is entered and left by lp alone, and lna_wake applies no
fast-settle hold to a mode change. The mode bench (benches/mode.sp) switches
lp at 101 ns and back at 1601 ns under a -40 dBm tone at 868 MHz, and
compares the macro with two copies of it held in full and in listen mode in
the same transient. On the extracted core the gain is within 1 dB of its
final value at most 0.059 us after either change at every corner, and the
output bias within 2% after at most 0.157 us (ss_hot, listen to full), so
the mode change meets its 1 us limit without the hold (``signoff sim`` of
the mode bench at the five corners, commit 060167b). The bias tail follows
vbp2 and g2, which step by 173 mV and 60 mV at ss_hot and relax in about
45 ns. The sequencer is therefore unchanged.

32. Checks that the planted faults had passed
=============================================

rf_half_width (R_F near 480 ohm) and fs3_gate_polarity (FS3's PMOS on fs)
each left a circuit that met every row of the specification, so both stood
as listed misses. Two checks now read the properties that they break, at
nets that keep their names on the schematic and on the extracted core.

The cancel bench injects an AC test current at y (xdut.xcore.y), standing
for M1's drain noise, and prints its transfer to rfout divided by the signal
gain from X to rfout and by its own transfer to X, at 300 and 960 MHz. The
figure is 0 when gm2/gm3 = 1 + R_F/RS and 1 with no cancelling path. The ac
bench sweeps on from 1 MHz after its band run and prints the drop from the
band's greatest gain to the gain at 30 MHz, and the composite low -3 dB
corner.

Clean, on the extracted core, the residue is worst at ss_hot (0.390 and
0.485 in full mode, 0.435 and 0.553 in listen mode at 300 and 960 MHz) and
the drop worst at ff_cold (0.23 dB). With rf_half_width the residue at
960 MHz rises to 0.685 at tt and 1.053 at ss_hot, and with fs3_gate_polarity
the drop rises to 0.76 to 2.19 dB over the corners (``signoff sim`` of the
cancel, listen_cancel, ac and listen_ac benches on patched copies of the
project, rebuilt with ``make all``, on the netlists of commit 5caa72d). The
bounds sit about 1.35 times over the clean worst residue and at twice the
clean worst drop.

signoff's goals read only a row's worst figure (spec.NAME), and its faults
check refused ``fails = "goals"``. The checks are therefore binding rows of
the project's own, each with a goal on its figure, and the faults name the
rows: rf_half_width fails cancel_960 and fs3_gate_polarity fails coupling.

33. Follower current sets IIP3 at ss_cold
=========================================

The transistors' two-tone at ss_cold gives -10.20 dBm with -25 dBm in each
tone on the extracted core (note 25), and the device that set those products
was not known. ``make headroom`` (model/headroom.py, doc/iip3_headroom.rst)
runs the same two-tone at ss_cold with -25 and -40 dBm in each tone, on the
schematic and with the extracted core, and saves each core device's Vds,
Vdsat and drain current over the record. It then repeats the run with one
change at a time in a copy of the netlist. Each device's drain is moved
100 mV away from its source by a DC source in series, vb3 is raised by
100 mV, vcas is raised by 50 mV at M2b and both replica cascodes, and
175 uA is drawn from rfout to vss.

Cause: M3's current, not the headroom of any device. At -25 dBm in each
tone, M2a's current swings from 3.6 to 9.6 mA about its 6.6 mA, and M3 carries
that swing from rfout. Its 1.75 mA falls to 0.03 mA at the peaks (0.07 mA on
the schematic), so the follower nearly cuts off. M2a and M2b enter triode
at the same peaks (margins of -48 and -93 mV, from +27 and +49 mV at DC), but
headroom given to them alone does not move the products. The table gives the extracted core
(``make headroom`` on commit 9140064, ss_cold, IIP3 in dBm available).

======================================  ===========  ===========  =======
Change (extracted core, ss_cold)        -25 dBm      -40 dBm      I3 (mA)
======================================  ===========  ===========  =======
none (as drawn)                         -10.20       -8.96        1.75
M2b drain 100 mV higher                 -10.19       -8.93        1.80
vcas 50 mV higher (z2 up, I2 held)      -10.27       -9.21        1.75
M5 drain 100 mV lower                   -11.07       -9.81        1.61
175 uA drawn from rfout                 -9.42        -8.17        1.90
vb3 100 mV higher                       -9.11        -7.87        1.96
M2a drain 100 mV higher                 -8.49        -7.26        2.42
======================================  ===========  ===========  =======

The IIP3 rises with I3 at both levels wherever I3 moves by 5% or more, and
the other changes (the drains of M1, M3, M4 and M2b, and vcas) move it by
0.21 dB at most. M2a's own offset helps
only because its output conductance raises I2 by 0.7 mA, which M3 takes up.
The schematic gives the same order 1 dB higher (-9.18 dBm as drawn,
-8.46 dBm with the sink).

Fix, not made: more of the current at rfout carried by M3. M5 and M3 both
feed rfout from vdd and the bias sets I5 as I2 less I3 through the I3/40 that
it adds at vbp2r, so raising that reference by 10% moves 175 uA at ss_cold
from M5 to M3 without more supply current (4 uA more in the reference). The
sink run stands in for that change and clears the -10 dBm limit with -25 dBm
in each tone by 0.58 dB on the extracted core. It lowers the gain at ss_cold
by 0.24 dB (15.09 against 15.33 dB at -40 dBm) and moves gm2/gm3 away from
the cancelling ratio of 6, so the noise figure must be run again before the
change is taken. Raising vb3 by 100 mV gives 1.1 dB but lifts rfout by 78 mV,
which the mixer's input range and M5's 0.215 V margin at ff_hot must allow.

34. Compression bench on a known answer
=======================================

Before the figures of ``make compression`` were trusted, its measurement
(model/compression.py) was run on tests/cases/compression_cubic.sp, in which
the source's available voltage drives 5 x - 100 x^3. The input 1 dB
compression amplitude of that cubic is sqrt(0.145 a/b), 85.15 mV, or
-11.397 dBm available. The run read a small-signal gain of 13.978 dB
(13.979 dB expected), an input P1dB of -11.422 dBm and a DC shift of
4.6 nV. The 0.03 dB comes from the linear interpolation between the -12 and
-11 dBm levels. On the extracted core at tt, the same bench read 15.84,
16.12 and 14.53 dB at -30, -15 and -10 dBm, and an input P1dB of
-10.59 dBm after 0.30 dB of expansion (doc/compression.rst).

35. Known answers of the other new benches
==========================================

Each new figure was read once on a circuit with a known answer before it
was trusted.

- S12 and S22 (sp bench): the same lines on 50 ohm in series and 200 ohm in
  shunt (tests/cases/sp_series_shunt.sp) read -4.861 and -16.902 dB against
  20 log10(4/7) and 20 log10(1/7), and S11 -10.881 dB against 20 log10(2/7),
  so a swap of the ports shows (tests/test_sp_lines.py).
- Cancellation (cancel bench): the bench body around an ideal stage of
  controlled sources (RS 50 ohm, R_F 250 ohm, gm1 20 mS, gm3 10 mS) read
  2e-16 at gm2/gm3 = 6 and 0.428571 at a ratio of 3, against 3/7 from
  ``|gm3 (1 + R_F/RS) - gm2| / |gm2 + gm3 (gm1 R_F - 1)|``
  (tests/cases/cancel_ideal.sp, cancel_ideal_off.sp). With the board's
  100 pF block and 200 fF pad the ideal stage leaves 0.062 and 0.047 at 300
  and 960 MHz, as derived with the source admittance at X, the floor that
  the board alone sets (a deck run once and not kept).
- Coupling corner (ac bench): a 20 dB stage with a 10 MHz single-pole
  high-pass read a drop of 0.4577 dB at 30 MHz, against 10 log10(10/9), and a
  corner of 10.03 MHz (tests/cases/coupling_highpass.sp).
- Mode change (mode bench and meas/mode_settle.py): an ideal amplifier whose
  gain and bias relax exponentially after each change (tests/cases/mode_ideal.sp)
  read each settling time within one 19.6 ns window of the value computed
  from its time constants (0.372 against 0.365 us, 0.157 against 0.159 us,
  0.098 against 0.099 us, 0.568 against 0.559 us).

tests/test_cancel_corner.py and tests/test_mode_settle.py repeat these runs.

36. CI stopped on an empty pending list
=======================================

The first clean-clone run of .ci/run on commit 4cc4c94 passed pytest, the
testbench and both sign-off runs (SIGNOFF PASS each), then exited 2 while it
printed the open items. With signoff/pending holding only its comment, grep
selected no line and returned 1, which ``set -o pipefail`` in tools/kerf.sh
turned into a failure. The script now prints "none" for an empty list and
takes grep's status as no failure.

37. Drawn bias block
====================

lna_bias is drawn by layout/lna_bias.py and checked by
signoff/lna_bias.toml. Every net of the bias runs on its own Metal4 track in
a channel between the NMOS and PMOS bands. The one layout failure met was in
the planted fault startup_device_missing, whose layout hunk leaves MS3 out.
Without MS3 the NMOS band is shorter, and the Via1 array that joins the vss
line to the substrate tie ran past the tie's Metal1 (DRC V1.c, two places),
because the array was bounded by the substrate ring rather than by the
tie's Metal1. It is now bounded by the Metal1, and the patched copy is
DRC-clean and matches its patched schematic. R_B is drawn straight in two
strips, so its four extracted parts keep the schematic's width and length,
and the loop current at tt reads 42.754 uA on the schematic and on the
extraction (an operating-point deck that sums MN1's extracted fingers).

38. Control block, first DRC
============================

The first layout of lna_ctrl failed M2.d on the four clamp gate pads and
M2.b once at the lp_b port. The single-finger gate pads were 0.26 by
0.36 um, below the 0.144 um2 least area of Metal2, and were widened to
0.46 um. The input track of XILP was taken to the south edge together with
its net's output track and ended 0.19 um from the lp_b port. Only the output
pin of a net now runs south.

39. Macro LVS, control lines on vss
===================================

The first macro from layout/kerf_lna.py was DRC-clean, but LVS found 32
nets in the layout against 42 in the schematic, with every output of the
control block on vss. The script stacked each of the control block's south
ports from Metal2 up to Metal3 over the port itself, where the block's
Metal3 vss bar lies just above the ports, so each stack touched the bar. A
touch is no spacing error, so DRC passed. Each line now runs down on the
port's own metal out of the block before its first via, and the macro's LVS
matches.

40. Wire loads of the drawn leaves
==================================

The estimated wire loads of lna_bias and lna_ctrl were removed once the
blocks were drawn, because LVS refuses ideal capacitors and each block's
extraction now gives its own wiring (796 fF in the bias, 25 fF in the
control block). The wiring between the leaves is in neither, so the main
configuration, which simulates the three extracted leaves, sees pd, fs and
lp with a few fF of the control block's own wiring where the schematic had
20 to 40 fF. The wiring between the leaves is extracted only in the macro's
own configuration, signoff/kerf_lna_macro.toml, whose rows run on the whole
extracted macro. The wake bench, run with ``signoff sim`` on a configuration
that took lna_ctrl from its extraction and the other leaves from their
schematics, gave the schematic's settle times at tt and ss_hot (0.215 and
0.235 us at tt, 0.294 and 0.450 us at ss_hot) on its grid of 17 tone
periods.

41. Figures with the bias and control blocks drawn
==================================================

With every leaf taken from its extraction, every row stays met (release run
in the README). Two figures moved more than a few hundredths. The model's
IIP3 at ss_cold rose from -9.3355 to -9.2930 dBm. The wake-up at ss_hot
slowed from 0.294 to 0.333 us for the gain and from 0.450 to 0.529 us for
the output bias, and the wake-up into listen mode from 0.548 to 0.607 us.

The slower wake-up comes from the start-up node st. After the release, MQ3
lets go of st and the weak MS1 (0.5 by 16 um) charges it until MS3 pulls pb
down and the loop starts. The drawn bias puts 34 fF on st, where the
schematic had none. Each cause was tried alone with ``signoff sim`` of the
wake bench at ss_hot in a copy of the tree, with the bias from a netlist of
the copy's own.

=====================================================  ================  ================
Bias netlist                                           Gain settled      Bias settled
=====================================================  ================  ================
Schematic with its old wire loads                      0.294 us          0.450 us
Schematic with 124 fF on pb and 62.5 fF on nb          0.294 us          0.450 us
Schematic with 34 fF on st alone                       0.372 us          0.548 us
Extraction without its wiring capacitors               0.294 us          0.431 us
Extraction as drawn                                    0.333 us          0.529 us
=====================================================  ================  ================

The loop nodes' wiring does not matter, and st's alone accounts for the
change. MS1 was left as it is, because a stronger MS1 would fight MS2 once
the loop runs, and the wake-up keeps 0.47 us of margin.

42. Whole macro with wire resistance
====================================

Every extraction of the leaves is capacitance only, so no row saw the
resistance of the drawn wiring. A layout review of the drawn macro traced the
ground and the input nets in the GDS and found M2A's source current reaching
the bottom rail through narrow Metal1 strips that it shared with M1's return
(about 6 ohm), C2's current running 21 um along the 0.36 um X line under M1,
a single TopVia2 at the rfin landing and a single Via1 at R_F's foot. Its
own decks with those resistances gave 7.6 to 8.1 dB of gain and 5.8 dB of
NF at tt. signoff's own extraction with resistance (parasitics "rc") of the
whole macro confirmed the direction. The macro's configuration now runs its
rows on that view, and the figures of each attempt are given below
(``signoff run`` of the macro's configuration with parasitics "rc", spec
group, tt, ss_hot and ff_cold).

==============================================================  ==============  ==============  ==============
Layout                                                          Gain, least     NF, tt          NF, ss_hot
==============================================================  ==============  ==============  ==============
As first drawn (commit f8a06ad)                                 10.56 dB        4.32 dB         4.77 dB
M2A's source band out on TopMetal2 to the west strap, rfin      12.08 dB        3.32 dB         3.63 dB
landing of four TopVia2 with TopMetal1 straight to C2B, two
cuts at R_F's foot
And a vss apron under the core from strap to strap              12.13 dB        3.30 dB         3.61 dB
==============================================================  ==============  ==============  ==============

S11 is -7.16 dB at ss_hot and K 2.81 least on the last layout, both met.
NF at ss_hot stays 0.31 dB over its limit and is listed in signoff/pending.
The review puts the next share in the bias lines: vbp2 and vcas reach their
filter capacitors in the bias through about 80 ohm of wire, which its decks
found worth 0.36 dB of NF at 960 MHz and 1 dB of S11 at ss_hot. Local
decoupling beside the M5 and M2B rows is the fix it asks for, and it was not
made. The leaves' rows, judged with capacitance only, are unchanged by the
first two steps beyond a few hundredths.

43. Noise shares on a known divider
===================================

Before the figures of ``make noise-share`` were trusted, the whole tool
(generated deck and configuration, ``signoff sim``, the raw file of the plot
noise1, and the grouping by net and by schematic device) was run on a
divider written as an extraction would write it
(tests/cases/noise_share_divider.spice). Its wires Rw0 to Rw3 join pieces
of in, out and vss, R1 is one device of 170 ohm and R2 is two fingers of
480 ohm, with tests/cases/noise_share_divider_schematic.spice as its
schematic. A silent 50 ohm source drives it and its output is open, so both
arms are 250 ohm and each resistor's noise power at the output goes as R
g^2, with g = 1/2 for every resistor but the output wire (g = 1). The run
(``python3 tools/macro_meas.py noise-share-divider`` on commit 133b2ca, at
tt) read the shares below at both 300 and 960 MHz.

=====================  ===============  =========
Contributor            Expected         Read
=====================  ===============  =========
XR2, two fingers       60/142.5         42.11%
XR1                    42.5/142.5       29.82%
wires of out           30/142.5         21.05%
wires of in, two       7.5/142.5        5.26%
wires of vss           2.5/142.5        1.75%
every wire             40/142.5         28.07%
=====================  ===============  =========

The output noise read 1.5369 nV/rtHz, which is sqrt(4 k T 142.5 ohm) at
27 C. tests/test_noise_share.py repeats the run in ngspice alone to 1e-6,
and reads a hand-made raw file of two wires on one net and two fingers of
one device, whose shares swap order between its two frequencies.

44. Supply check on known answers
=================================

Each run of ``make supply-check`` carries its own known answer. The copy of
R4 must carry M1's drain current, summed over M1's parts in the same
operating point (30 fingers in the extraction, one device in the
schematic), because Y has no other DC path, and the tool stops when the two
differ by more than 1e-4. On commit 133b2ca they agreed to 1e-6 at tt and
ss_hot in both views (1.590732 mA extracted and 1.795601 mA schematic at
tt). The schematic view reads the ideal supply at both heads (1.2000 V at
tt, 1.0800 V at ss_hot), with no gap. A copy of a resistor drawn in
segments, such as R4R, runs its segments in series, and a copy of fingers
runs them in parallel (tests/test_macro_meas.py).

45. Gate resistance on a known stage
====================================

The script that puts a resistor in series with every finger's gate was run
on tests/cases/gate_stand_in.sp, two fingers of one device that each stand
in for a MOS as 10 mS from gate to drain with 1 fF of gate capacitance,
into a silent 1 kohm load. With 104.74 ohm in each gate, the output noise
equals sqrt(2 x 4 k T x 104.74 ohm x 100) to 1e-4 (tests/test_macro_meas.py),
so each finger has its own resistor of the value given, in series with its
gate. The script stops when an extracted finger's width or length differs
from the layout table's. On the macro, the same command runs the noise
bench on the netlist as extracted beside the patched one, and the tool
checks that it reproduces the noise bench's own NF on the same extraction to
0.001 dB. On commit 133b2ca both gave 3.299 dB at tt and 3.611 dB at
ss_hot.

46. Pad capacitance as a board parameter
========================================

benches/board.inc takes CPAD from the parameter cpad, 200 fF unless a run
sets it. ``signoff sim signoff/kerf_lna.toml ac --corner tt`` printed the
same figures before and after the change (gain 15.154 to 15.448 dB, S11
-13.113 dB, Cx 1.1425 pF, drop to 30 MHz 0.06415 dB), and ``--at cpad=400f``
raised Cx by 0.2000 pF. Each run of ``make pad-capacitance`` checks that Cx
at the pin grows by exactly the capacitance added. On commit 133b2ca it grew
by 0.2000 and 0.4000 pF at tt and ss_hot.

47. Wire budgets of the whole macro, three attempts
===================================================

On the layout of commit 40e5085 the whole macro with its wires' resistance
missed NF at ss_hot and ff_hot, the least gain at ss_cold, and listen-mode
NF at every corner and S11 at ss_hot (``signoff run
signoff/kerf_lna_macro.toml --only spec`` with both modes added, on that
layout). The wires cost 0.9 dB of NF and up to 1.9 dB of gain against the
same extraction with capacitance only. The cause was the bias lines'
filter capacitors, 75 to 85 ohm of wire away from the gates that they
ground (``make wire-check``, tools/net_resistance.py), and returns and
signal paths on narrow metal with few cuts. Magic gives Via1 to Via4 9 ohm a
cut and TopVia1 2.2 ohm, so a single row of cuts at a stack was often the
largest share of a path.

Three layouts were made, each run with ``python3 tools/macro_corners.py
--corners ...`` (both views, the figures that signoff judged). The table
gives full mode, the wire-resistance view first and the cost against
capacitance only in brackets.

==========================  ============  ==============  ===============  =================
Layout                      NF tt         NF ss_hot       Least gain       S11 ss_hot
==========================  ============  ==============  ===============  =================
As on commit 40e5085        3.30          3.61            11.73 (ss_cold)  -7.16
1, commit d6ae0c9           2.66 (+0.28)  3.06 (+0.34)    13.24 (ss_hot)   -8.10 (+0.70)
2, commit 212dfe6           2.63 (+0.25)  3.01 (+0.28)    13.02 (ss_cold)  -8.34 (+0.43)
3, commit 0025820           2.63 (+0.25)  3.00 (+0.28)    13.06 (ss_cold)  -8.39 (+0.39)
==========================  ============  ==============  ===============  =================

1. The filter capacitors CF2A and CF2B (vbp2), CCS (vcas) and CF4 (vbp)
   moved, at the same area, from the bias block into a band of the core over
   its vdd rail, with their top plates on the lines. vbp2 comes down on
   TopMetal1 straps onto a Metal4 to TopMetal1 line along the M5 row, vcas
   on TopMetal1 to a stack on the vcas line's west run, which is 1.7 um wide
   along the M2B row, and vbp on TopMetal2 to a stack on M4's gate bar. CCS
   returns to vss on TopMetal2 onto M2A's source sheet. The g3 line, M2A's
   source sheet (TopMetal2 over the rows), rfout's rail (Metal3 added) and
   its exit were widened, M1's sources come down to a vss sheet in Metal3
   bridges, the core's bottom rail and the apron gained every metal, and the
   west vss strap gained TopMetal2. The lines' resistance fell from 86, 85
   and 74 ohm to 1.2, 2.5 and 3.4 ohm and the g3 line's from 17 to 3.5 ohm.
2. M4's source line to R4 (8.7 ohm on 0.46 um of Metal2, in series with
   R4's 100 ohm) became Metal2 and Metal4 4.4 um wide, the Y strap 3.65 um,
   M1's bridges took more cuts and X came down from TopMetal1 between them,
   M2A's stack to TopMetal2 grew over the rows, and the straps became 8 um
   with TopMetal2 on the west pair. M1's return fell to 0.88 ohm and M2A's
   to 0.28 ohm.
3. M4R, R4R and RF4 moved into the matching stage (note 48), and R4's ends
   went onto pads of many cuts.

Every row of the macro is met at tt, ss_hot and ss_cold in both modes after
the first attempt. The budgets of architecture section 13.1 (at most 0.2 dB
of NF, 0.5 dB of gain and, at the slow corners, 0.3 dB of S11) are still
missed in full mode at every corner checked and in listen mode for S11 at
ss_cold, by the figures of doc/macro_corners.rst. What remains is spread
thin: shorting every wire of one net at a time in the tt decks of attempt
1 moved the gain by at most 0.39 dB (vss), then 0.18 dB (M5's sources) and
0.15 dB (rfout), and the NF by at most 0.12 dB (vss). The via and contact
resistance of Magic's extraction inside the devices, which the
capacitance-only view does not carry, is part of each.

48. M4's replica beside R4's supply
===================================

``make supply-check`` found M1's current 11.4% below the schematic's at tt
on the layout of commit 40e5085: R4's vdd end sat 8 mV below R4R's in the
bias, about 10 ohm of wire from R4 to M4's sources added to R4, and the
bias's own feed fell 4.5%. The wider s4 line of note 47 brought it to
-7.8% and a pad of many cuts at R4's vdd end, where four cuts had dropped
8 mV, to -5.8%. M4R, R4R and RF4 then moved out of the bias into the
matching stage, over R3, with R4R's vdd end on the east edge's vdd line 20
um above R4's, so that the two see the same supply. The bias now hands the
feed current to the core on the line vbpr, and vbp stays in the core with
CF4. The gap between the two ends fell to 0.43 mV at tt and 0.25 mV at
ss_hot and the mirror ratio to within 1.7% of the schematic's. M1's current
is still 5.8% (tt) and 5.4% (ss_hot) below the schematic's, because M4R's
own feed from the bias is 4.1% lower on the wire-resistance view, where the
heads of R_B's parts carry Magic's contact resistance in place of the
model's. The table gives the runs of ``make supply-check`` on commit
0025820.

=======  ==========  ==========  ========  ===========  ======  ==========  =======
Corner   vdd at R4   vdd at R4R  Gap       M4R current  Ratio   M1 current  Change
=======  ==========  ==========  ========  ===========  ======  ==========  =======
tt       1.1777 V    1.1782 V    0.43 mV   91.64 uA     18.46   1.6917 mA   -5.79%
ss_hot   1.0611 V    1.0614 V    0.25 mV   74.68 uA     17.90   1.3369 mA   -5.36%
=======  ==========  ==========  ========  ===========  ======  ==========  =======

49. Wire resistance and the five-corner record on known answers
===============================================================

tools/net_resistance.py solves the resistor network of one net between two
sets of nodes, each shorted. It was checked on tests/cases/net_ladder.spice,
written as an extraction would write it, where 1 and 2 ohm in series read
3.000 ohm, two 2 ohm wires in parallel 1.000 ohm, both gates shorted 0.750
ohm in either direction, and a net with a gap fails
(tests/test_net_resistance.py). tools/macro_corners.py runs the macro's own
benches, whose known-answer runs are earlier notes, and reads the figures
that signoff judged. Its tests take the worst of unequal values in both
orders and fail on a missing row or a garbled table
(tests/test_macro_corners.py).

50. Shorter wake, mode and model runs
=====================================

CI spent most of the main configuration's time in four benches: the mode
bench (about 600 s a corner), the two wake benches (230 to 530 s) and the
model's two-tone (about 180 s). ngspice lowers trtol from 7 to 1 in any deck
that holds XSPICE devices, and its log says so ("Reducing trtol to 1"); a
plain RC circuit with one static adc_bridge took 12164 steps in place of
6025. The wake benches now set xtrtol to 7, take at most a 50 ps step
(100 ps read the tone gain up to 0.24 dB low) and stop 1.2 us after the
release, the 1 us limit and the 200 ns over which the final values are
taken. The mode bench changes two macros at one instant, one into listen
mode and one back to full, each against its own copies, in 1.3 us. The
model's two-tone runs at a 20 ps step, 0.001 dB off a 5 ps run at tt in
full mode and 0.021 dB in listen mode; ``make headroom`` keeps 10 ps, so its
records stay valid. On ``signoff run signoff/kerf_lna.toml -j 3`` (commit
234970b against 40e5085) every row's figure was unchanged but the tone gain
after wake-up (at most 0.020 dB) and the model's IIP3 (at most 0.016 dB),
and the spec group took 1002 s in place of 2476 s. The new mode measurement
was run on tests/cases/mode_ideal.sp, two ideal amplifiers of known time
constants, and read 0.372, 0.157, 0.098 and 0.568 us against 0.365, 0.159,
0.099 and 0.559 us computed, as the old bench did. No shorter row catches
i3_feed_narrow: on a patched copy every ac, noise, sp, cancel, power and
startup row was met at the five corners, so it stays on the IIP3 row.

51. Spacing beside wide lines
=============================

The kit's deck checks its eleven spacing rules beside wide lines (M1.e,
M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR) as a separation of the metal
from its own wide part, with KLayout's shielding on. tools/wide_space.py
makes the same check with shielding off and the values of the kit's rule
table (sg13g2_tech_default.json). tests/cases/wide_space_layout.py draws
one violation of each of M1.e, M3.e, M2.f and TM2.bR, each beside pairs
that pass (lines not wider than the limit, lines far enough apart, runs too
short, TopMetal2 under the inductor marker). The check reads exactly the
four at their centres and nothing on the passing pairs, and fails on a
missing cell, layout or rule table (tests/test_wide_space.py). The kit's
deck (run_drc.py with --no_density) on the same case reports the M1.e and
M2.f cases, a wide line beside a narrow one, and neither the M3.e nor the
TM2.bR case, two wide lines. In the layout the rules set the replica
columns' straps in the M5 row, the top of the vcas drop and the width of
vdd's TopMetal2 on the west strap (doc/layout_notes.rst, sections 7 and
10). ``make wide-space`` finds no violation on the three leaves, the macro
and its filled copy on commit 2ff1bc1, and ``signoff run
signoff/kerf_lna_macro.toml`` on the same layout gave SIGNOFF PASS.
