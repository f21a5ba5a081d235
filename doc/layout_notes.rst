.. ============================================================================
.. layout_notes.rst  --  floorplans, matching and checks of the drawn blocks
.. ============================================================================

=====================
kerf-lna layout notes
=====================

The drawn core lna_core holds the matching stage and the noise-cancelling
path of kerf-lna in one cell of 203.9 by 132.7 um. It is drawn by
layout/lna_core.py from the kit's PCells (SG13_dev), and ``make layout``
writes build/gds/lna_core.gds. Every device size is read from the table at
the top of the script, and the rows, capacitors and routes are placed from
those sizes. ``make layout-plot`` redraws doc/plots/lna_core_layout.png.

1. Floorplan
============

The blocks are placed as in the table below, with x to the right and y up.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Place
   * - C2A, C2B
     - side by side along the bottom, bottom plates (g2) joined by a Metal5
       bar along their top edge, top plates (X) by a TopMetal1 bridge
   * - M2A, M2B and their replicas
     - two NMOS rows above C2, each column holding a part of a lower device
       under the same part of its cascode
   * - M5 and M5R
     - PMOS row above the M2 rows, on the far side of the output rail
   * - R5R, R5
     - along the top of the M5 row, s5r and s5 at their left ends, vdd at
       their right ends
   * - M3
     - right end of the M5 row, outside its well, on the same output rail
   * - M1, M4, R_F
     - right of C2B, M1 under M4 with the Y rail between them, R_F upright
       beside them
   * - C3, R3, FS3
     - C3 above the matching stage, R3 folded along its top, FS3 at R3's heads
   * - R4
     - upright right of C3, from the M4 sources up to vdd
   * - R2, FS2
     - left of C2A, R2 folded in 8 segments, FS2 above it

Substrate ties lie under M1, under the M2 rows, beside M3 and under the
NMOS of each switch, all on vss. Well ties lie above M4 and above the M5 row
and under the PMOS of each switch, all on vdd.

2. Matched rows
===============

Each row is read left to right in the order below, where each letter is one
PCell instance. Both orders are their own mirror image, so every device of a
row has its centroid at the row's middle, and a dummy closes each end.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Row
     - Order
     - Parts
   * - M2A and M2B
     - D A A R A Q A A Q A R A A D
     - A: 20 fingers of M2A under 20 of M2B; R: 2 of M2AR under 2 of M2BR;
       Q: 2 of M2AQ under 2 of M2BQ
   * - M5
     - D M M R M M M M R M M D
     - M: 16 fingers of M5; R: 2 fingers of M5R

The dummies have their gate and every strip joined, on vss in the M2 rows
and on vdd in the M5 row, and LVS drops them. The parts of one device are
joined by lines along the row (z2 in Metal2, z2r and z2q in Metal3 over the
column rails, s5 and s5r in Metal4), so LVS sees each device once.

3. Signal nodes
===============

X runs along the bottom of M1 as its Metal2 gate line, from a stack up to the
C2B top plate on its left to the head of R_F and the rfin pin on its right.
Y is the Metal1 rail between M1 and M4, which a 1 um Metal3 strap beside R_F
carries 30 um up to the top head of R_F and on to the C3 top plate. The
bottom plates face g2 (C2) and g3 (C3). g2 reaches the M2A gates through
Metal5 straps from the bar along C2's top edge, and g3 runs in Metal5 from
the C3 plate to the gate of M3. rfout is the rail between the M2B and M5
rows, Metal1 and Metal2 along the whole row, which the M5 and M3 strips
reach in Metal1 and the M2B drains in Metal3.

4. Ports
========

Every port is labelled on metal in the top cell, as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Port
     - Metal
     - Place
   * - rfin
     - Metal2
     - right end of the X line, beyond R_F
   * - rfout, vb2, vcas
     - Metal2
     - left edge
   * - vbp2, vbp2r
     - Metal4
     - left edge
   * - fs, fs_b
     - Metal2
     - left end of the lines along the top
   * - vbp, vb3
     - Metal2
     - right edge
   * - vdd
     - Metal4
     - rail along the top, Metal3 to Metal5
   * - vss
     - Metal2
     - rail along the bottom, Metal1 and Metal2

5. Checks and extraction
========================

The figures below come from ``signoff run signoff/lna_core.toml`` and
``signoff extract signoff/lna_core.toml lna_core`` on commit b93d248, run in
a copy of the tree whose lna_match and lna_cancel schematics had their
estimated wire loads removed. In the tree as committed, LVS fails only
because those loads are ideal capacitors, and the planted fault
m5r_source_open then has no passing LVS item to turn.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC, kit deck
     - no violation
   * - LVS
     - 24 devices and 12 ports match
   * - Wiring capacitance (lna_core.wiring_fF)
     - 1262 fF
   * - core_gain, extracted core
     - 13.05 dB worst (ss_hot), 14.17 to 14.58 dB at tt
   * - Fault m5r_source_open
     - caught by LVS

The extracted capacitance of the signal nodes is given below, to vss and in
total to every other net.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Node
     - To vss
     - Total
     - Largest other share
   * - rfin (X)
     - 23.6 fF
     - 40.1 fF
     - g2 13.6 fF
   * - y
     - 24.7 fF
     - 47.6 fF
     - s4 14.2 fF
   * - rfout
     - 13.7 fF
     - 242.4 fF
     - z2 95.1 fF, s5 76.6 fF
   * - g2
     - 139.7 fF
     - 172.3 fF
     - rfin 13.6 fF
   * - g3
     - 26.1 fF
     - 34.3 fF
     - y 3.2 fF

Most of rfout's share is the Metal1 strip coupling inside M2B and M5, whose
drain strips run beside source strips over every finger. Wire resistance is
not extracted (parasitics "c").

6. The macro with the extracted core
====================================

The main configuration was run with lna_core taken from its layout
(``layout = "build/gds/lna_core.gds"`` and ``parasitics = "c"`` in a copy of
signoff/kerf_lna.toml) and again as committed, both with ``signoff sim`` at
the corner named, on the layout of commit b93d248. The bias and control blocks are schematic in both.

.. list-table::
   :header-rows: 1
   :widths: 30 15 25 30

   * - Figure
     - Corner
     - Schematic core
     - Extracted core
   * - Gain (ac)
     - tt
     - 14.24 to 14.65 dB
     - 14.17 to 14.58 dB
   * - S11 (ac)
     - tt
     - -10.25 dB
     - -9.86 dB
   * - Cx at 960 MHz (ac)
     - tt
     - 1.602 pF
     - 1.743 pF
   * - Gain (ac)
     - ss_hot
     - 13.13 to 13.87 dB
     - 13.05 to 13.79 dB
   * - S11 (ac)
     - ss_hot
     - -8.03 dB
     - -7.86 dB
   * - Gain (ac)
     - ff_cold
     - 14.73 to 14.95 dB
     - 14.68 to 14.89 dB
   * - NF, copy of the noise bench without device probes
     - tt
     - 2.579 dB
     - 2.592 dB
   * - K, copy of the sp bench without the gm1 probe
     - tt, ss_hot
     - 3.04, 2.34
     - 2.87, 2.29
   * - Supply power (power)
     - tt
     - 15.10 mW
     - 15.10 mW

These runs took signoff's own extraction, with every finger a device of its
own, and the circuit of the first cut. The noise and sp benches of that
commit stopped on the extracted core, because they probed device instances
that the extracted netlist numbers afresh. The main configuration now
simulates the core with its fingers joined again, and device figures come
from the probe bench on the schematic (design note 14 in
doc/design_notes.rst, and the README for the present figures).

Of the 0.141 pF that Cx gains at tt, the extracted wiring brings 0.052 pF in
place of the 0.017 pF of the schematic's estimated wire loads, and the
devices alone bring 0.106 pF. This was seen by running the same ac bench on
the extracted netlist with its wiring capacitors removed, and on the
schematic without its wire loads. The extracted netlist
has each finger as its own device, and the kit's outer fringe term is
divided by the finger count, so a finger alone keeps the whole term. M1 drawn
as 26 fingers of 5 um reads 156 fF of gate capacitance at 0.55 V with
pre_layout=0, against 154 fF for the schematic's one device with pre_layout=1
and 106 fF for one device with pre_layout=0 (plain ngspice, tt).

The measurement of the ac bench, which the core's own row uses too, was
checked on a circuit with a known answer, a stand-in macro that ties rfout to rfin and loads rfin with 50 ohm in the same
board. It read a gain of 0.000 dB, S11 of -21.52 dB against -21.50 dB worked
by hand at 960 MHz, and a Cx of 0.450 pF, the pad and the load.

7. Layout failures met
======================

Each failure below was found by the check named, and the fix is in the
script.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Via1 and Via3 narrower than 0.19 um, or too close (DRC V1.a, V1.b,
       V3.b)
     - Stacks that overlapped placed their cut arrays a fraction of a pitch
       apart.
     - Cuts lie on a grid common to the cell wherever the span holds two, and
       a long strap meets a small stack edge to edge.
   * - pSD notch in the M5 row (DRC pSD.b)
     - The pSD of neighbouring PCells ended 0.14 um apart.
     - One pSD rectangle covers the row.
   * - Metal1 notch at the dummies (DRC M1.b)
     - The gate bar stopped 0.05 um short of the outer strips.
     - The bar runs over all strips.
   * - vb2 and vb3 shorted to fs and fs_b (LVS)
     - The switch drains rose in Metal2 through the Metal2 gate bars.
     - Drains rise in Metal3, and each gate bar is led out sideways to its
       own riser.
   * - vbp2r on rfout (LVS)
     - The M5R diode track crossed the output rail in Metal3 where an rfout
       track of M2B landed.
     - vbp2r crosses the rail in Metal4.
   * - R5R in parallel with R5 (LVS, 5 resistors)
     - An s5 track of the first M5 part lay under the s5r riser of R5R.
     - Tracks under the riser are left out.
   * - vbp2r port open (LVS)
     - The port line ended before the first replica column.
     - It runs on to the vbp2r line.
   * - Metal3 straps 0.22 um apart in the M5 row's replica columns (M3.e,
       ``make wide-space``)
     - The diode strap and the source riser, each 0.40 um wide, shared a
       column 1.32 um wide.
     - Both straps are 0.39 um wide and 0.24 um apart.
   * - vcas drop 0.22 um below the vbp2r line on Metal4 (M4.e, ``make
       wide-space``)
     - The drop's stack was 1.28 um high over a run of 16 um.
     - Its top keeps 0.24 um from the line, which leaves 1.26 um, room for
       its one TopVia1 cut.
   * - vdd's TopMetal2 on the macro's west strap 2 um from vss's (TM2.bR,
       ``make wide-space``)
     - It lay over the whole 8 um vdd strap, beside the 8 um vss line over
       runs of 65 and 250 um.
     - It starts 5 um from the vss line and is 5 um wide.

8. lna_bias
===========

The bias block is drawn by layout/lna_bias.py in 204.0 by 171.8 um, the
core's width, so that it stands on the core in the macro. A table at the top
of the script holds each device's sizes, parts and nets, and the script
stops when that table differs from cells/lna_bias.spice in any device, net
or size. The block is placed as the table below gives, south to north.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Band
     - Contents
   * - vss rail
     - 2.5 um on Metal3 to Metal5 along the south edge
   * - NMOS band
     - MN1 and MN2, MON and MONL, the listen-mode switches MLS, MCS and MML,
       the start-up devices MS2 and MS3, the power-down switches, inside a
       ptap ring
   * - Channel
     - one Metal4 track per net, which Metal3 risers reach from the
       transistors and Metal5 drops from the passives
   * - PMOS band
     - MP1, MP2 and the mirrors in one NWell with an ntap along its north
       side, MS1, MQ1 and MB3P beside them
   * - Passives
     - the R_B strips, and RCS and RF2 at the east, 14 um from R_B
   * - vdd rail
     - 2.5 um on Metal3 to Metal5 along the north edge

The matched rows are read west to east in the order below. Each order is its
own mirror image, and a dummy closes each end.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Row
     - Order
     - Parts
   * - MN1, MN2 (ratio 4)
     - D B A B B A B D
     - A: 2 fingers of MN1; B: 4 fingers of MN2
   * - MON, MONL
     - D O L O D
     - O: 4 fingers of MON; L: the 4 fingers of MONL
   * - PMOS mirrors
     - D O C P O Q O C O T O C O Q O P C O D
     - P: MP1; Q: MP2; O: MO2; T: the 10 fingers of MO3; C: MOC

R_B is drawn straight in two strips, RBS and RBP in one and RLS and RLP in
the other, joined at sl. Each of its four parts is therefore extracted with
the schematic's width and length, and the loop current at tt reads 42.754 uA
on the schematic and on the extraction. RCS and RF2 are folded in two segments, so both heads of each sit at the
foot of the block, and the few ohms that each extra segment adds do not
matter there. The bias lines' filter capacitors and M4's replica (M4R, R4R
and RF4) stand in the core (section 10), and the bias hands M4R its feed on
the line vbpr.

Every port lies on Metal4 at the block's outline. The core's bias lines vb2,
vcas, vbp2 and vbp2r leave the west edge low, vbpr and vb3 the east edge, and
pd, pd_b, lp and lp_b enter the west edge higher up. vdd and vss are labelled
at both ends of their rails.

9. lna_ctrl
===========

The control block is drawn by layout/lna_ctrl.py in 21.9 by 11.6 um. The six
kit cells (sg13g2_buf_1, sg13g2_inv_1 and two each of sg13g2_buf_2 and
sg13g2_inv_2) are copied from the kit's own GDS and abutted in one row, XBLP,
XILP, XBFS, XIFS, XBPD and XIPD from west to east. The four power-down
clamps stand east of the row, the NMOS on a ptap and the PMOS in an NWell of
their own with an ntap. vdd and vss are 2 um Metal3 bars across the block,
which the row's Metal1 rails and both ties reach through via stacks. The
inputs pd_in, fs_in and lp_in reach the north edge and the ten other ports
the south edge, each as a 0.4 by 1 um Metal2 pin.

10. The macro
=============

layout/kerf_lna.py reads the three leaves' GDS and places them as instances
of the cell kerf_lna: lna_core at the bottom, lna_bias on it, and lna_ctrl
above the west end of the bias, where it is furthest from X, Y and rfout.
``make macro`` writes build/gds/kerf_lna.gds and its LEF abstract
build/lef/kerf_lna.lef (layout/kerf_lna_lef.py), and ``make macro-plot``
redraws doc/plots/kerf_lna_layout.png.

The bias lines run in Metal3 tracks, ten in a channel along the west side
and two along the east. Each port reaches its track along its own row on
Metal2 or Metal4, which cross the tracks, and the control block's ports drop
in Metal3 to runs of Metal2 between the bias and the control block. The
script finds every port from the leaf's own pin shapes and stops when a port
is missing or lies on the wrong edge.

rfout leaves the core's west edge on its 1.2 um Metal2 rail straight to the
west edge of the macro. rfin is lifted from the end of the X line on a 5 um
landing with four TopVia2 cuts to a 5 um TopMetal2 line that runs to the
east edge over the core's east part, and TopMetal1 runs from the landing
straight to the core's strap on the C2B plate, so that C2's current does not
run along the narrow X line. The script checks that the landing and that
link meet no shape of the core on any metal but X's own. pd, fs and lp leave
the control block straight to the north edge.

vdd and vss run in 8 um TopMetal1 straps on both sides, vss outermost, from
the south edge to the north edge, and each leaf's rails are carried out to
them on their highest metal other than Metal3. The west straps also carry
TopMetal2, the whole height on vss and between the crossing vss rails on
vdd; the east ones do not, because rfin leaves over them on TopMetal2. vdd's
TopMetal2 is 5 um wide and 5 um from vss's, the kit's space beside a
TopMetal2 line wider than 5 um over a run of more than 50 um (TM2.bR). M2A's
source band, the core's largest current, is carried up to a TopMetal2 sheet
over the rows and out of the core's west edge to the vss strap, and a vss
apron on Metal1 to Metal5 and TopMetal2 under the core joins the bottom rail
to both vss straps (doc/design_notes.rst, notes 42 and 47).

The core holds the bias lines' filter capacitors in a band over its vdd
rail, CCS, CF2A, CF2B and CF4 from west to east, each with its top plate on
its line. vbp2 comes down on TopMetal1 straps onto a line of Metal4 to
TopMetal1 along the M5 row, vcas on TopMetal1 to the west run of its line,
and vbp on TopMetal2 to a stack on M4's gate bar. M4's replica (M4R, R4R and
RF4) lies over R3, with R4R's vdd end on the east edge's vdd line just above
R4's. The east channel carries vb3, vbp (from the core to the control
block's clamp) and vbpr (from the bias to M4R).

11. Open items
==============

The stretch S11 of -10 dB at ss_hot is met on the main configuration's view,
with Magic's fingers joined, and missed on signoff's own extraction, in which
every finger is a device (doc/datasheet.rst, section 4.3). The leaves are
extracted with capacitance only; the macro's configuration extracts the
whole macro with the wires' resistance, where every row is met in both
modes at the five corners (doc/macro_corners.rst). The wire budgets that are
still missed after three attempts, M1's current against the schematic's and
the filled tile's density are listed in signoff/pending. The layout review's
findings are followed in doc/design_review.rst, sections 8 and 9.

12. The macro measured with wire resistance
===========================================

Four targets of tools/macro_meas.py measure the whole macro on signoff's
extraction with wire resistance (parasitics "rc", every finger a device),
the view of the macro's configuration. They are listed below.

========================  ==================================================================
Target                    Result
========================  ==================================================================
``make noise-share``      ten largest output noise contributors and the wires' share, at 300
                          and 960 MHz (CORNER=tt, MODE=full or listen)
``make supply-check``     vdd at the heads of R4 and R4R and M1's current against the
                          schematic's, tt and ss_hot
``make gate-resistance``  NF with each RF finger's gate resistance in series, tt and ss_hot
``make pad-capacitance``  NF and S11 with 200, 400 and 600 fF at the pin, tt and ss_hot
========================  ==================================================================

Each target draws the macro (``make macro``), runs ``signoff extract
signoff/kerf_lna_macro.toml kerf_lna`` and then ``signoff sim`` on a
configuration that it writes in build/macro_meas/. That configuration
includes signoff/kerf_lna_macro.toml and adds the target's benches under
rows without a limit. Magic names the pieces of a net differently in each
extraction, so a target reads the netlist that its own run simulated
(cells.spice in the run folder). A wire resistor belongs to the net that its
pieces are named after (NET__suffix), and an extracted device belongs to the
schematic device with the same model, gate and channel nets. Resistor
segments are followed through the nets that the schematic does not have.
Each target stops when a file that it reads is missing or does not parse.
Its record is written to build/macro_meas/.

The figures below come from these targets on commit 133b2ca, whose layout
scripts and schematics are those of commit 40e5085. They are figures of
signoff's extraction of the whole macro with wire resistance.

12.1 Noise shares
-----------------

``make noise-share`` runs the noise bench of the mode (benches/noise.sp or
listen_noise.sp) with each element's contribution kept, and writes the plot
noise1 as an ascii raw file. A device's share is the power summed over its
fingers or segments and a net's share the power summed over its wire
resistors, each against the total output noise. The source and the load are
silent in the bench, so that total is the amplifier's own. The contributors
in the ten largest at either frequency, and every wire net above 1%, are
given below for ``make noise-share CORNER=tt MODE=full`` and ``MODE=listen``.
The element counts are those of the full-mode run, and another extraction
differs from them by a few wire resistors.

=================  ======  =========  ==========  ==========  ==========  ==========
Contributor        Kind    Elements   Full,       Full,       Listen,     Listen,
                                      300 MHz     960 MHz     300 MHz     960 MHz
=================  ======  =========  ==========  ==========  ==========  ==========
R_F (XRF)          device  1          24.40%      23.74%      17.49%      17.13%
M2A                device  160        20.26%      18.46%      22.95%      20.74%
vbp2               wires   33         14.26%      13.40%      19.20%      17.97%
M1                 device  30         3.10%       5.84%       2.26%       4.69%
M3                 device  12         5.25%       4.83%       6.18%       5.81%
vcas               wires   61         2.88%       4.83%       1.80%       3.42%
R5                 device  4          4.89%       4.64%       6.53%       6.13%
M5                 device  128        4.12%       4.01%       7.86%       7.72%
vss                wires   4057       3.57%       3.59%       2.45%       2.45%
rfout              wires   1186       1.85%       2.15%       1.36%       1.77%
rfin               wires   7          2.16%       2.11%       1.52%       1.48%
xcore_xcancel_g3   wires   6          2.05%       2.02%       1.46%       1.44%
xcore_y            wires   55         1.94%       1.93%       1.39%       1.39%
xcore_xcancel_g2   wires   23         1.82%       1.57%       1.31%       1.13%
vdd                wires   1051       0.79%       0.84%       0.99%       1.02%
R2                 device  8          2.39%       1.12%       1.64%       0.72%
Every wire                 8645       32.33%      33.72%      32.42%      33.29%
NF                                    3.092 dB    3.299 dB    3.955 dB    4.229 dB
=================  ======  =========  ==========  ==========  ==========  ==========

A third of the amplifier's output noise comes from wire resistors in both
modes. The vbp2 line carries about 40% of that in full mode and more than
half in listen mode. It runs from the filter capacitors CF2A and CF2B in the
bias block to M5's gates in the core.

12.2 Supply at M4 and M4R
-------------------------

M4 is mirrored from M4R in the bias block. ``make supply-check`` reads vdd
at R4's head in the core and at R4R's head in the bias, and each branch's
current from a copy of its resistor whose ends follow the resistor's own
ends, on the extraction and again on the schematic (``--schematic``). M1
carries M4's current, because Y has no other DC path. The figures are given
below in full mode, with M1's change against the schematic at the same
corner.

======  =========  ==========  ===========  ========  =========  ======  ==========  =======
Corner  View       vdd at R4   vdd at R4R   Gap       I(M4R)     Ratio   I(M1)       Change
======  =========  ==========  ===========  ========  =========  ======  ==========  =======
tt      schematic  1.2000 V    1.2000 V     0.00 mV   95.60 uA   18.78   1.7956 mA
tt      extracted  1.1673 V    1.1754 V     8.06 mV   91.02 uA   17.48   1.5907 mA   -11.41%
ss_hot  schematic  1.0800 V    1.0800 V     0.00 mV   77.96 uA   18.12   1.4125 mA
ss_hot  extracted  1.0526 V    1.0590 V     6.32 mV   74.03 uA   17.16   1.2704 mA   -10.06%
======  =========  ==========  ===========  ========  =========  ======  ==========  =======

M1's current falls by more than 2% at both corners. Two causes add up. The
mirror's input, M4R's current, falls by 4.8% at tt and 5.0% at ss_hot with
the bias loop's current, which this check does not trace. The ratio of M4's
current to M4R's falls by 7.0% and 5.3%. The gap of 8 mV between the two
heads, across R4 and 1/gm4, is worth about 2% of it. An operating-point deck
run once on the same extraction at tt (not kept) found a further 15 mV
between R4's foot and the sources of M4's fingers, about 10 ohm of wire in
series with R4's 100 ohm, which accounts for most of the rest.

12.3 Gate resistance
--------------------

Every finger of the RF devices is 5 um wide and 0.13 um long
(layout/lna_core.py) and is contacted at one end, where the poly strap has
one contact a finger. With a gate sheet of 7 ohm a square, a finger's gate
resistance is 7 x 5 / (3 x 0.13) ohm of poly and 15 ohm of contact, 104.74
ohm in all. ``make gate-resistance`` puts it in series with every finger's
gate of M1, M4, M2A, M2B, M3 and M5 in a copy of the run's netlist and runs
the noise bench on it beside the bench on the netlist as extracted. The
device's resistance is the finger's divided by the fingers.

======  =======  ===================
Device  Fingers  Gate resistance
======  =======  ===================
M1      30       3.491 ohm
M4      24       4.364 ohm
M2A     160      0.655 ohm
M2B     160      0.655 ohm
M3      12       8.729 ohm
M5      128      0.818 ohm
======  =======  ===================

The noise figure in full mode with and without it is given below.

======  =====================  =============  =============  =============
Corner  Netlist                NF, 300 MHz    NF, 960 MHz    NF, worst
======  =====================  =============  =============  =============
tt      as extracted           3.092 dB       3.299 dB       3.299 dB
tt      with gate resistance   3.159 dB       3.371 dB       3.371 dB
ss_hot  as extracted           3.327 dB       3.611 dB       3.611 dB
ss_hot  with gate resistance   3.394 dB       3.683 dB       3.683 dB
======  =====================  =============  =============  =============

The drawn gates cost 0.07 dB of NF at both corners. The kit's rfmode = 1 is
the model of its rfnmos cells and is not used for this figure.

12.4 Capacitance at the pin
---------------------------

The board's pad capacitance is the parameter cpad of benches/board.inc, 200
fF unless a run sets it, and ``make pad-capacitance`` sets it with
``signoff sim --at cpad=200f,400f,600f``. The figures are given below in full
mode. Cx is the capacitance at the pin at 960 MHz, pad included.

======  ======  ========  ===========  ===========  ===========  ==========
Corner  cpad    S11       NF, 300 MHz  NF, 960 MHz  NF, worst    Cx
======  ======  ========  ===========  ===========  ===========  ==========
tt      200 fF  -8.71 dB  3.092 dB     3.299 dB     3.299 dB     1.6737 pF
tt      400 fF  -8.13 dB  3.106 dB     3.376 dB     3.376 dB     1.8737 pF
tt      600 fF  -7.60 dB  3.120 dB     3.459 dB     3.459 dB     2.0737 pF
ss_hot  200 fF  -7.16 dB  3.327 dB     3.611 dB     3.611 dB     1.7212 pF
ss_hot  400 fF  -6.72 dB  3.344 dB     3.704 dB     3.704 dB     1.9212 pF
ss_hot  600 fF  -6.30 dB  3.362 dB     3.806 dB     3.806 dB     2.1212 pF
======  ======  ========  ===========  ===========  ===========  ==========

Each 200 fF at the pin costs 0.4 to 0.6 dB of S11 and 0.08 to 0.10 dB of NF
at 960 MHz. At ss_hot S11 misses its -7 dB limit with 400 fF.

12.5 After the layout changes
-----------------------------

The layout was redrawn in three recorded attempts (doc/design_notes.rst,
notes 47 and 48), and the targets were run again on commit 0025820. On
commit 071cf45, with the spacing of sections 7 and 10, ``make wire-check``,
``make supply-check`` and ``make noise-share CORNER=tt MODE=full`` read the
same resistances, currents and wire shares as below (wires 11.97% and 11.79%
at 300 and 960 MHz, M1's current -5.82% at tt and -5.40% at ss_hot), and NF
2.486 and 2.627 dB against 2.486 and 2.626 dB; listen mode,
``make gate-resistance`` and ``make pad-capacitance`` were not run again. The
noise shares at tt are given below, from ``make noise-share CORNER=tt
MODE=full`` and ``MODE=listen``, with every wire net above 0.5% and the
devices among the ten largest.

=================  ======  ==========  ==========  ==========  ==========
Contributor        Kind    Full,       Full,       Listen,     Listen,
                           300 MHz     960 MHz     300 MHz     960 MHz
=================  ======  ==========  ==========  ==========  ==========
R_F (XRF)          device  31.96%      31.85%      23.67%      23.56%
M2A                device  27.58%      25.39%      31.38%      28.54%
M1                 device  3.64%       7.77%       2.96%       6.56%
M3                 device  6.75%       6.36%       8.28%       7.91%
R5                 device  6.09%       6.04%       8.57%       8.44%
M5                 device  5.10%       4.82%       10.27%      9.84%
rfin               wires   2.78%       2.75%       2.01%       1.97%
xcore_xcancel_g2   wires   2.49%       2.19%       1.80%       1.55%
xcore_y            wires   1.70%       1.72%       1.25%       1.27%
vss                wires   1.53%       1.53%       1.07%       1.06%
rfout              wires   1.35%       1.44%       1.02%       1.15%
xcore_xcancel_g3   wires   0.54%       0.54%       0.40%       0.40%
vbp2               wires   0.26%       0.25%       0.36%       0.35%
vcas               wires   0.21%       0.37%       0.13%       0.26%
Every wire                 11.97%      11.79%      9.38%       9.28%
NF                         2.486 dB    2.626 dB    3.202 dB    3.416 dB
=================  ======  ==========  ==========  ==========  ==========

The wires' share fell from about a third to 11.8% at 960 MHz in full mode,
against the 10% budget, and to 9.3% in listen mode. The filter lines vbp2
and vcas now carry a quarter to a third of a percent each. What remains is
spread over the rfin, g2, Y, vss and rfout wires, none above 2.8%.

The resistance of the RF paths on the same extraction is given below, from
``make wire-check`` (tools/net_resistance.py), which solves each net's
resistors between the two ends named, each end's nodes shorted, before and
after.

=================================  ===========  ===========  =========
Path                               40e5085      0025820      Bound
=================================  ===========  ===========  =========
rfin pin to M1's gates             2.59 ohm     1.73 ohm     1 ohm
M1's sources to the vss pin        2.90 ohm     0.88 ohm     1 ohm
M2A's sources to the vss pin       0.86 ohm     0.28 ohm
rfin pin to C2's plates            0.50 ohm     0.49 ohm
vbp2 capacitors to M5's gates      85.7 ohm     1.22 ohm
vbp capacitor to M4's gates        84.6 ohm     2.49 ohm
vcas capacitor to M2B's gates      74.0 ohm     3.41 ohm
C3 to M3's gates                   17.4 ohm     3.50 ohm
C2 to M2A's gates                  0.75 ohm     0.75 ohm
=================================  ===========  ===========  =========

Of the 1.73 ohm from rfin to M1's gates, about 0.8 ohm is M1's own gate
contacts and Via1 cuts, one of each a finger, which Magic gives 15 and 9 ohm
each. The vss pin is the label at the south end of the west strap, where
the benches tie vss to ground.

13. Antenna diode, fill markers and abstract
============================================

layout/kerf_lna.py draws an antenna diode on X, supply pins along the whole
straps and no-fill markers, and layout/kerf_lna_lef.py writes the antenna
areas of every signal pin into the LEF abstract. The diode is placed in the
rfin landing, which follows the core's rfin port, and the markers follow the
leaves' outlines, MIMs and resistors, so neither depends on places inside a
leaf. ``make antenna``, ``make filled`` and ``make density`` run the kit's
antenna deck, filler and density deck.

12.1 Antenna diode
------------------

M1's 19.5 um² of gate is joined to C2's TopMetal1 plate inside the core, so
the kit's antenna deck found a cumulative ratio of 421.5 on TopMetal1 and
437.5 on TopMetal2 against 200 (Ant.b), 60 violations on M1's 30 gates
(the deck through tools/kit_deck.py on the layout of commit 40e5085). A
jumper in the macro cannot clear it, because the gates reach the plate on
TopMetal1 inside the core.

The diode is the kit's dantenna at its least size, 0.48 by 0.48 um of n+
Activ in the substrate. It is placed under the rfin landing, as near the
landing's centre as keeps 1 um from every front-end shape, and its
Metal1 and one Via1 join it to the landing's Metal2, so X is protected
before any metal above Metal2 is etched. ``make antenna`` finds no violation
on commit 0e08454 and on commit 218625e.

The dantenna is drawn without its diode marker (99/31). With the marker,
Magic's resistance extraction, which the macro's rows use, stopped with a
segmentation fault on any dantenna in the macro, joined to X or floating.
The antenna deck counts any contacted diffusion of more than 0.16 um² on a
net as a diode, so the bare junction clears Ant.b as well, and LVS sees it
as a part of net X, not as a device. The schematic therefore holds no diode.
Magic extracts no junction capacitance, so the extraction leaves out the
diode's own 0.25 fF at X's 0.53 V (0.21 fF of area and 0.04 fF of perimeter
in the kit's dantenna model at tt, in an ngspice ac run in which an ideal
1 fF read back 1.000 fF). That is 0.015% of the 1.67 pF at the pin.

12.2 Supply pins
----------------

Each vdd and vss strap is one pin over its whole length, in the GDS and the
LEF, so that the chip's grid can join it anywhere. Magic ties a supply where
its labels are, so each strap is labelled at both ends, as the pins were
before. With one label in the middle of each strap, in a variant of the
layout of commit 0e08454, the macro's noise figure at tt read 3.318 dB
against 3.298 dB and the least gain 12.64 dB against 12.69 dB (``signoff
sim signoff/kerf_lna_macro.toml`` with the ac and noise benches, wire
resistance extracted).

12.3 Antenna areas in the abstract
----------------------------------

The areas of each signal pin are given below. The LEF writer traces each
pin's net in the flattened GDS, with poly split at every resistor body and
the two plates of every MIM kept apart, and sums the gate (poly over Activ)
and the contacted diffusion on it. They equal the sums of w times l and of
the drain and source areas on the same nets in
``signoff extract signoff/kerf_lna_macro.toml kerf_lna`` on commit 218625e,
except the diode, which is no device there.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Pin
     - ANTENNAGATEAREA (um²)
     - ANTENNADIFFAREA (um²)
   * - rfin
     - 19.5 (M1)
     - 0.2304 (the diode)
   * - rfout
     - none
     - 286.5 (M2B, M5 and M3)
   * - pd, fs
     - 0.2132
     - none
   * - lp
     - 0.1807
     - none

12.4 No-fill markers
--------------------

The markers cover the core's outline, every MIM of the three leaves and
every resistor body (RES, PolyRes and EXTBlock), each grown by 2 um, and
the macro's own rfout wire, rfin line and landing and X link, grown by
2 um, within the macro's outline. They cover 49.5% of the macro, the MIMs
alone 26%. Two layers carry them. The kit's NoMetFiller (160/0) keeps the
filler off every metal from Metal1 to TopMetal2, and GatPoly's no-fill layer
(5/23) keeps it off poly and Activ, since the kit's Activ filler honours
that marker too.

The comparisons below come from
``signoff extract signoff/kerf_lna_macro.toml kerf_lna`` and ``signoff sim``
at tt on variants of the layout of commit 0e08454 that differ only in the
markers named.

The metals' own no-fill layers (datatype 23) are not used, because Magic
reads them as obstructions that hide the wires beneath from its capacitance
extraction. With them the macro's extracted wiring fell from 2409 to
1547 fF, and rfin's from 55.6 to 7.9 fF. Activ's (1/23) is not used either,
because Magic paints it over poly and diffusion and LVS then failed. GatPoly's
marker hides 15 fF (0.6%) of the macro's wiring capacitance in the same way,
8 fF of it on rfout. Against the layout of commit 40e5085, which has neither
diode nor markers, the macro's figures at tt moved by less than 0.01 dB.
The resistor bodies are covered because Activ and GatPoly fill beside the
bias's resistors broke their extraction (LVS found 15 rsil in the layout
against 12).

12.5 Filled copy
----------------

``make filled`` runs the kit's filler (filler.py) on a copy of the macro,
build/gds/kerf_lna_filled.gds, with PDK=ihp-sg13g2. The filler fills only
inside an EdgeSeal ring, so layout/kerf_lna_fill.py draws one around the
copy's outline for the run and removes it after, and it stops if any fill
lies inside a marker or the outline has changed. signoff/kerf_lna_filled.toml
judges the copy as a finished tile (density = true) with DRC, LVS and one
row, the gain at tt. ``signoff run signoff/kerf_lna_filled.toml -j 2`` on
commit 218625e gave SIGNOFF OPEN. DRC found no violation but the density
rules, LVS matched 80 devices and 7 ports, and the gain was met at 12.69 to
13.84 dB.

The filled tile misses seven of the kit's global density minima, listed
below from ``make density`` on commit 218625e. Marking the MIMs alone still
left Metal1 to Metal4 at 23 to 31%, and the core's three MIMs alone Metal3
and Metal4 at 30.9 and 33.5%, while the filled macro without markers met
every density rule. The markers were therefore kept over the whole core,
which also holds whatever the core's redraw moves into it, and the chip's
fill beside the macro must make up the difference. signoff/pending holds the
row.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Rule
     - Filled tile
     - Minimum
   * - AFil.g, Activ
     - 22.0%
     - 35%
   * - GFil.g, GatPoly
     - 12.6%
     - 15%
   * - M1.j to M4.j
     - 24.0, 23.9, 18.3, 20.0%
     - 35%
   * - TM2.c, TopMetal2
     - 17.1%
     - 25%

12.6 Figures with and without fill
----------------------------------

The full mode's figures at tt are given below, from
``signoff sim signoff/kerf_lna_macro.toml BENCH --corner tt`` and the same
on signoff/kerf_lna_filled.toml, for the ac and noise benches on commit
218625e. Both views are signoff's extraction of the whole layout with wire
resistance, every finger a device.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, 300 to 960 MHz
     - Macro
     - Filled copy
   * - Voltage gain
     - 12.69 to 13.84 dB
     - 12.69 to 13.84 dB
   * - S11
     - -8.72 dB
     - -8.72 dB
   * - Noise figure
     - 3.30 dB
     - 3.30 dB

Magic extracts no capacitance to floating fill, only the shielding that the
fill puts under other wires. The supply and bias nets lose 132 fF in the
filled copy's extraction, while X, Y, g2, g3 and rfout, which the markers
keep fill away from, carry the same capacitance in both. The equal figures
therefore show that the fill leaves the signal path's extraction as it was,
not the fill's load on the other nets.

``signoff run signoff/kerf_lna_macro.toml -j 2`` on commit 218625e gave
SIGNOFF OPEN with DRC, LVS, LEF and extraction passed, the planted fault
pins_pd_fs_swapped caught by LVS, and the noise figure at ss_hot, 3.61 dB,
the one row missed, as before.
