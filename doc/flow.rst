.. ============================================================================
.. flow.rst  --  place and route of the wake-up sequencer
.. ============================================================================

===========================
lna_wake place and route
===========================

The wake-up sequencer lna_wake (rtl/lna_wake.sv) is placed and routed on IHP
SG13G2 by the stock OpenROAD flow, OpenROAD-flow-scripts with its platform
ihp-sg13g2. ``make flow`` runs flow/run_flow.py, which calls the flow's own
Makefile with the configuration flow/config.mk and the constraints
flow/lna_wake.sdc, writes every result under build/flow/, reads the flow's
reports and prints two figures, ``slack_ns`` and ``violations``. The flow bench
of signoff/kerf_lna.toml runs the same target and judges them in the rows
flow_slack (at least 0 ns) and flow_violations (at most 0).

1. Settings
===========

The flow runs with the settings below. The kit's slow library is
characterised at 125 C, above the macro's 85 C, so the slow corner is
pessimistic.

=====================  =========================================================
Setting                Value
=====================  =========================================================
Clock                  clk, 31.25 ns (32 MHz), uncertainty 0.25 ns setup and 0.05 ns hold
Corners                slow (sg13g2_stdcell_slow_1p08V_125C), fast (sg13g2_stdcell_fast_1p32V_m40C)
Derate                 0.95 early and 1.05 late, on cells and nets
Inputs                 pd_req, rst_n: 3.0 ns max, 0.5 ns min against clk, driven by sg13g2_buf_4
Outputs                pd, fs, ready: 8.0 ns max, 0.2 ns min against clk, 10 fF (pd, fs) and 20 fF (ready)
Repair margins         0.1 ns setup and hold, both corners
Utilisation            15% requested, 19% of the core after the flow
Die                    95.54 by 95.54 um, core 60.00 by 56.70 um
Clock tree             clusters of 8 sinks at most, 100 um between buffers
Routing                Metal2 to Metal5, tracks at 0.48 um (x) and 0.42 um (y), layer adjustment 0.3
Fill                   sg13g2_fill_1 and sg13g2_fill_2, no decap
Cores                  2
=====================  =========================================================

The low utilisation follows from the stock power grid, whose TopMetal1 straps
did not fit the 39.36 um core of a 35% utilisation. Timing is repaired after the clock tree in
flow/post_cts.tcl, with the SDC read again on the built tree. A hook in the
final report step, flow/corner_slack.tcl, writes the worst setup and hold
path of each corner to reports/.../6_corner_slack.rpt, because the stock
report gives the worst slack over all corners only.

2. Asynchronous request
=======================

pd_req and rst_n reach only the reset pins of the eight flops, through req_n.
Their recovery check is kept, because it keeps the release path to every
flop shorter than a clock cycle, so each flop has left reset before pd can fall
and let the counter run. Their removal check is cut. A release just after a
clock edge can upset only the synchroniser's first flop, which the second flop
resolves, while every other flop holds its reset value until pd falls.

The assertion itself (pd_req rising to pd, fs and ready asserted) runs
through the flops' reset arcs (RESET_B to Q), which OpenSTA does not time by
default, so it is not timed here. It is covered by the sequencer testbench, which is
also run once on the routed netlist (section 4).

3. Results
==========

The figures below are from ``signoff sim signoff/kerf_lna.toml flow`` on
commit 7ef00d0. They are taken on the routed layout, with the parasitics that
OpenRCX extracts in the flow's final step, and include the derate.

==============================  =========  ===========================================
Figure                          Value      Worst path
==============================  =========  ===========================================
Setup slack, slow               22.182 ns  ready flop to the ready output
Hold slack, slow                0.372 ns   fs flop to itself
Setup slack, fast               22.666 ns  ready flop to the ready output
Hold slack, fast                0.125 ns   fs flop to itself
slack_ns (worst of the four)    0.125 ns   flow_slack met
Routing DRC violations          0
Antenna violations              0
violations                      0          flow_violations met
Standard cells, without fill    33         8 flops, 3 clock buffers, 5 port buffers, 1 hold buffer
Cell area                       629.6 um2
Flow wall time                  83 s       2 cores
==============================  =========  ===========================================

The recovery paths of pd_req and rst_n keep 27.173 ns (slow) and 27.699 ns
(fast). Runs of the same flow on this machine took 64 to 93 s.

4. Reports read
===============

The script reads the reports below, each from the flow's work folder under
build/flow/. A missing report, a line that cannot be read, two sources that
disagree, a failed flow step or a time-out of 20 minutes ends the script with
a message and a non-zero exit, and no figure is printed. The parsing is in
flow/flow_report.py and is tested by tests/test_flow_report.py on the excerpts
in tests/cases/flow/.

=========================  ====================================================  ===================================
Figure                     Read from                                             Checked against
=========================  ====================================================  ===================================
Slack at each corner       reports/.../6_corner_slack.rpt                        finish__timing__setup__ws and
                                                                                 finish__timing__hold__ws in
                                                                                 logs/.../6_report.json
Routing DRC violations     detailedroute__route__drc_errors in                   the violations listed in
                           logs/.../5_2_route.json                               reports/.../5_route_drc.rpt
Antenna violations         detailedroute__antenna__violating__nets in            the last check_antennas count
                           logs/.../5_2_route.json                               (ANT-0002) in logs/.../5_2_route.log
Cells and area             logs/.../6_report.json
Die                        results/.../6_final.def
=========================  ====================================================  ===================================

After the figures are read, tb/lna_wake_tb.sv is run once in Icarus on the
routed netlist (results/.../6_final.v) with the kit's cell models, inside
the shell flow/lna_wake_shell.sv that takes the testbench's parameters. On
commit 7ef00d0 it gave 27 checks passed, 0 failed and 0 unknown outputs. A
failure there also ends the script without figures.

5. Not run
==========

The flow writes a GDS (results/.../6_final.gds), which is not checked here.
Neither the kit's KLayout DRC deck nor an LVS is run on it, because the
flow's own ``make lvs`` fails as installed. The routing DRC count is that of
OpenROAD's detailed router. Power and IR drop are not judged.
