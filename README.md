# kerf-lna

kerf-lna is an inductorless low-noise amplifier for 300 to 960 MHz on IHP
SG13G2, built for the receiver of an industrial wireless sensor node. A
shunt-feedback common-source stage matches the 50 ohm source, and a
feed-forward path cancels that stage's channel noise at the output. On the
whole drawn macro with its wires' resistance, the view that a chip's
integrator will see, the noise figure is 2.63 dB at typical and 3.00 dB at
worst, and S11 is -10.3 dB at typical, with every row met at the five
corners in both modes. The macro runs from 1.08 to 1.32 V over -40 to 85 C
and wakes from power-down in less than 1 us under its own sequencer, which
holds the coupling networks in a fast-settle state for 8 clock cycles after
pd falls. A listen mode (pin lp) halves the supply power to 7.7 mW at
typical while the input stays matched and the noise stays cancelled, for the
part of a listen window spent looking for a preamble. The macro is 271.3 by
341.7 um, with a LEF abstract for the chip's integrator.

## 1. Block diagram

The signal path is shown below. Node X is the input pin and node Y the output
of the matching stage.

```
 rfin (X) ---+--> lna_match: M1, R_F (Y to X), M4 load ------+-- Y
             |                                              |
             |  C2, R2 || FS2 to vb2                        |  C3, R3 || FS3 to vb3
             +--> M2a common source, M2b cascode            +--> M3 source follower
                         |                                             |
                         +------------------- rfout -------------------+
                                                |
                                       M5 PMOS source (vbp2, filtered)

 lna_core:  lna_match and lna_cancel (layout/lna_core.py), with the bias
            lines' filter capacitors and M4's replica beside the rows
 lna_cancel also holds the replicas of M2a and M5 that set vb2 and vbp2.
 lna_bias:  beta multiplier with its listen-mode segment, start-up, mirrors,
            filter resistors --> vbpr vb2 vcas vb3 vbp2 (layout/lna_bias.py)
 lna_ctrl:  kit buffers and power-down clamps           <-- pd fs (from lna_wake), lp
            (layout/lna_ctrl.py)
 kerf_lna:  the three leaves placed and wired, pins on the edges (layout/kerf_lna.py)
```

The matching stage sets Zin near 1/gm1. M1's drain noise appears at X and Y
with the same sign while the signal at Y is inverted, so it cancels at rfout
when gm2/gm3 = 1 + R_F/RS. R_F is 250 ohm, so the ratio is 6. R_B of the
beta multiplier is one third rsil and two thirds rppd, which holds gm1 within
4% over temperature at each process corner.

The macro's pins are listed below. rfin enters from the east on TopMetal2,
rfout leaves to the west on Metal2, pd, fs and lp enter from the north on
Metal2, and vdd and vss are 8 um TopMetal1 straps on both sides, each a pin
over its whole length (doc/macro_pins.rst gives every pin shape). The LEF
gives each signal pin's antenna gate and diffusion areas.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| rfin | input | RF | 50 ohm input, AC-coupled off chip, DC level near 0.53 V (0.51 V in listen mode) |
| rfout | output | RF | output to the mixer input, DC-coupled, 0.35 to 0.62 V over the corners in full mode and 0.41 to 0.72 V in listen mode |
| pd | input | vdd | power-down, active high |
| fs | input | vdd | fast-settle, active high, shorts R2 and R3 |
| lp | input | vdd | listen mode, active high, halves the supply current |
| vdd, vss | supply | | 1.08 to 1.32 V, ground |

## 2. Results

The first table gives the whole macro on signoff's extraction with the
wires' resistance, every finger a device, at the five corners in both modes,
from `make macro-corners` on commit 071cf45 (doc/macro_corners.rst, where the
same macro with capacitance only stands beside it). The rows are those of
signoff/kerf_lna_macro.toml, at the specification's limits in full mode and
at the main configuration's listen-mode limits. CI judges them at tt,
ss_cold, ss_hot and ff_hot; `make macro-corners` adds ff_cold.

| Row, whole macro with wire resistance | Limit | tt | Worst |
|---|---|---|---|
| Noise figure, 300 to 960 MHz | 3.3 dB max | 2.63 dB | 3.00 dB (ss_hot) |
| Voltage gain, pin to loaded output | 12 to 18 dB | 14.03 to 14.51 dB | 13.05 dB (ss_cold), 15.00 dB (ff_hot) |
| S11, 300 to 960 MHz | -7 dB max | -10.32 dB | -8.39 dB (ss_hot) |
| Rollett K, 10 MHz to 10 GHz | 1 min | 4.88 | 3.82 (ss_hot) |
| Noise figure, listen mode | 4.0 dB max | 3.42 dB | 3.80 dB (ss_hot) |
| Voltage gain, listen mode | 9 to 18 dB | 12.63 to 13.56 dB | 11.35 dB (ss_cold), 14.19 dB (ff_hot) |
| S11, listen mode | -7 dB max | -9.51 dB | -7.74 dB (ss_hot) |
| Rollett K, listen mode | 1 min | 5.91 | 5.37 (ss_hot) |

Against the same macro with capacitance only, the wires cost 0.21 to 0.28 dB
of NF and 0.50 to 0.61 dB of gain in full mode, over the budgets of 0.2 and
0.5 dB, and 0.39 and 0.52 dB of S11 at ss_hot and ss_cold, over 0.3 dB. Wire
resistors carry 11.8% of the amplifier's own output noise at 960 MHz, tt,
against 10% (33.7% before the bias lines' capacitors moved into the core).
These were missed after three recorded layout attempts and stand in
signoff/pending with their best figures (doc/design_notes.rst, notes 47 and
48). With up to 600 fF at the pin, NF stays at or below 3.18 dB and S11 at or
below -7.34 dB at ss_hot, and the drawn gates' estimated resistance adds
0.08 dB of NF (datasheet section 4.4).

The second table gives each row of the specification on the three leaves'
extractions, as the main configuration judges them: Magic's capacitance
extraction of lna_core, lna_bias and lna_ctrl, MOS fingers joined by
tools/merge_fingers.py, which leaves out the wiring between the leaves and
every wire's resistance. The figures are from `signoff run
signoff/kerf_lna.toml --release` on commit 4125ad8, which gave SIGNOFF PASS. The
model rows come from the Verilog-A model that the model bench fits at each
corner in that run, on this view; at tt the whole macro with the wires'
resistance reads 0.41 dB more NF and about 1 dB less gain than this view
(first table, `make macro-corners` on commit 071cf45; datasheet section
4.3), which a system simulation of the drawn macro should allow for. The
sequencer rows come from Icarus and the OpenROAD flow in the same run.
signoff prints "met on the schematic" for the wake-up and mode-change rows,
because their benches drive the sequencer through kit
gates (sg13g2_buf_1, sg13g2_or2_1) that are simulated from the kit's
netlists; every block of the macro is extracted there too. The datasheet
(doc/datasheet.rst) gives every corner.

| Row, three leaves with capacitance only | Limit | tt | Worst |
|---|---|---|---|
| Noise figure, 300 to 960 MHz | 3.3 dB max | 2.22 dB | 2.53 dB (ss_hot) |
| Noise figure, worst of 10 mismatch samples | 3.3 dB max | 2.31 dB | (tt only) |
| Voltage gain, pin to loaded output | 12 to 18 dB | 15.11 to 15.43 dB | 14.11 dB (ss_cold), 15.96 dB (ff_hot) |
| S11, 300 to 960 MHz | -7 dB max | -13.05 dB | -10.11 dB (ss_hot) |
| Rollett K, 10 MHz to 10 GHz | 1 min | 3.96 | 3.25 (ss_hot) |
| Transient tone gain after wake-up, whole circuit | 12 to 18 dB | 15.14 dB | 14.16 dB (ss_cold) |
| Gain within 1 dB after release | 1 us max | 0.235 us | 0.333 us (ss_hot) |
| Output bias within 2% after release | 1 us max | 0.255 us | 0.529 us (ss_hot) |
| Supply current after start-up, lesser of a slow ramp and the zero-current state | 4 mA min | 12.96 mA | 8.34 mA (ss_cold) |
| Supply power, amplifier on | 16 mW max | 15.56 mW | (tt only) |
| Power-down current | 5 uA max | | 3.51 uA (ff_hot only) |
| IIP3 at 868 MHz, 4 MHz spacing, from the model | -10 dBm min | -5.27 dBm | -9.21 dBm (ss_cold) |
| Model against transistors, NF at 868 MHz | 0.3 dB max | 0.002 dB | (tt only) |
| Sequencer testbench, failed checks | 0 | 0 | (Icarus) |
| Reset test, unknown outputs | 0 | 0 | (Icarus) |
| Sequencer slack after the flow, setup and hold, slow and fast | 0 ns min | 0.125 ns (hold, fast) | |
| Sequencer routing and antenna violations | 0 | 0 | |
| Noise figure at typical (stretch) | 2.8 dB max | 2.22 dB | |
| S11 (stretch) | -10 dB max | -13.05 dB | -10.11 dB (ss_hot) |

The listen mode (lp high) and the checks of the cancellation and the
coupling corners are the project's own rows, in signoff/kerf_lna.toml beside
the included limits. The table gives them from the same run.

| Row, three leaves with capacitance only | Limit | tt | Worst |
|---|---|---|---|
| Supply power, listen mode | 8 mW max | 7.70 mW | (tt only) |
| Noise figure, listen mode | 4.0 dB max | 3.03 dB | 3.35 dB (ss_hot) |
| Noise figure, listen mode, worst of 10 mismatch samples | 4.0 dB max | 3.09 dB | (tt only) |
| Voltage gain, listen mode | 9 to 18 dB | 13.62 to 14.28 dB | 12.34 dB (ss_cold), 14.97 dB (ff_hot) |
| S11, listen mode | -7 dB max | -11.37 dB | -8.84 dB (ss_hot) |
| Rollett K, listen mode | 1 min | 4.98 | 4.59 (ff_hot) |
| Supply current after start-up, listen mode | 2 mA min | 6.41 mA | 4.05 mA (ss_cold) |
| Mode change, gain within 1 dB and bias within 2%, both directions | 1 us max | 0.078 us | 0.157 us (ss_hot) |
| Wake-up into listen mode, gain and bias | 1 us max | 0.255, 0.255 us | 0.392 us (ss_cold), 0.607 us (ss_hot) |
| Residue of M1's noise referred to X, 300 and 960 MHz, full mode | 0.55, 0.65 max | 0.18, 0.29 | 0.39, 0.49 (ss_hot) |
| Same, listen mode | 0.60, 0.75 max | 0.22, 0.35 | 0.43, 0.56 (ss_hot) |
| Gain drop to 30 MHz, full and listen mode | 0.5 dB max | 0.06, 0.04 dB | 0.23, 0.22 dB (ff_cold) |

Every drawn leaf has a configuration of its own (signoff/lna_core.toml,
lna_bias.toml, lna_ctrl.toml) with DRC, LVS and one row on the block as
drawn; signoff/kerf_lna_macro.toml checks DRC, LVS and the LEF abstract of
the whole macro beside its rows, and signoff/kerf_lna_filled.toml judges a
copy of the macro after the kit's filler as a finished tile. On commit 3099429
`signoff run` gave SIGNOFF PASS for the macro's configuration (every row of
both modes met at its four corners, DRC clean, LVS of 80 devices and 7
ports, the LEF true of the layout, its planted fault caught) and for the
three leaves' configurations, and SIGNOFF OPEN for the filled copy, on its
density.
The kit's antenna deck finds no violation on the macro (`make antenna`, run
in CI, since signoff runs no antenna rules on an analog block); an n+
diffusion of 0.48 by 0.48 um on X under the rfin landing clears M1's gates.
The filled copy misses six of the kit's global density minima, because the
no-fill markers over the core, the capacitors, the resistors and the RF
wires cover about half of the tile (signoff/pending).
The kit's DRC deck, which signoff runs, reports no pair of wide metal lines
that lie closer than its spacing beside wide lines (M1.e, M1.f, M2.e to
M5.e, M2.f to M5.f and TM2.bR; doc/design_notes.rst, note 51).
`make wide-space` runs those eleven rules with the kit's values in CI on the
three leaves, the macro and its filled copy, and finds no violation on
commit 2ff1bc1.

### Known issues

What breaks the kit's rules or the project's own limits but does not show
in signoff's verdict is listed here, by the name of the check that finds
it. None is open: on commit 2ff1bc1 `make wide-space` finds no violation
of the spacing beside wide lines, lna_core/M3.e, lna_core/M4.e,
kerf_lna/M3.e, kerf_lna/M4.e and kerf_lna/TM2.bR among them, on the
leaves, the macro or its filled copy. What signoff's verdict shows as
missed is in signoff/pending.

The transistors' input 1 dB compression point is -10.61 dBm at tt, -10.41
dBm at ss_cold and -12.95 dBm at ss_hot in full mode and -10.16 dBm at tt in
listen mode (`make compression` on commit 931730a, three extracted leaves,
before the layout changes of this release, doc/compression.rst). The
transistors' own two-tone IIP3 at ss_cold reads -10.20 dBm with -25 dBm in
each tone (`make twotone` on commit 3237b2a, doc/iip3_transistors.rst), 0.2
dB below the limit that the model meets, set by the follower M3's current
at the tones' peaks (`make headroom` on commit 9140064, doc/iip3_headroom.rst,
doc/design_notes.rst, note 33). None of the three was run again on this
layout, nor were `make crossings` and `make mismatch-hot` (doc/crossings.rst,
doc/mismatch_hot.rst, on commit b71c888).

Every planted fault is caught: startup_device_missing by the startup row
and i3_feed_narrow by the model's IIP3 row, each with the bias's layout
script patched alike and its extraction rebuilt; m5r_source_open by LVS in
signoff/lna_core.toml; pins_pd_fs_swapped by LVS in
signoff/kerf_lna_macro.toml; sync_one_flop by the logic testbench;
rf_half_width by the cancellation row at 960 MHz; and fs3_gate_polarity by
the coupling row.

## 3. Set-up and use

The machine needs `signoff`, ngspice 45 with XSPICE d_cosim, Icarus Verilog
13, OpenVAF, KLayout (its `klayout` command for the kit's filler, and its
Python module in `$PYTHON_EXE`), Magic and Netgen
(which signoff runs), OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and
OpenROAD, make, python3 and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is
the project's sign-off command. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list, so nothing is signed off yet.

Each of the two commands below does the whole set-up on a fresh machine
(missing Debian packages, a Python environment in build/venv with numpy,
pytest and matplotlib, the sequencer build, the three leaves' layouts and
their extractions, the macro, its filled copy and its LEF abstract, and the
model compiled by OpenVAF) before its work. A bare `make` lists every target.

| Command | What it runs |
|---|---|
| `make typical` | every ngspice bench once at tt, with `signoff sim`, one after another (193 s on a clean clone of commit df36c35, before the listen mode; it has not been timed since; the mode bench, the longest, took 265 s at tt alone on commit ba7213e) |
| `make test` | pytest, the sequencer testbench, `signoff run` on each configuration in signoff/, the kit's antenna deck on the macro (`make antenna`) and the kit's spacing beside wide lines on the leaves, the macro and its filled copy (`make wide-space`) |

Other targets run one job: `make layout` (the three leaves), `make
extracted`, `make macro` (the macro's GDS and build/lef/kerf_lna.lef),
`make model`,
`make flow` (the sequencer through OpenROAD), `make compression` (the
transistors' input P1dB), `make headroom` (device margins under two tones at
ss_cold), `make crossings`,
`make mismatch-hot`, `make probe CORNER=ss_hot` (gm1, I3, saturation margins
and noise shares on the schematic), `make twotone` (the transistors' two-tone
IIP3 beside the model's), `make plots` (the datasheet plots), `make
layout-plot`, `make macro-plot` and `make macro-pins` (the datasheet's pin
table). On the whole macro with the wires' resistance: `make macro-corners`
(both modes at the five corners beside the capacitance-only view, written to
doc/macro_corners.rst), `make wire-check` (the resistance of the RF paths),
`make noise-share CORNER=tt MODE=full` (the largest noise contributors and the
wires' share), `make supply-check` (M4's and M4R's supplies and M1's current
against the schematic), `make gate-resistance` and `make pad-capacitance`.
`make antenna` runs the kit's antenna deck on the macro, `make wide-space`
the kit's spacing rules beside wide lines on the leaves, the macro and its
filled copy, `make filled` the kit's filler on a copy, and `make density`
the kit's density deck on that copy.

signoff writes each run under build/signoff/CONFIG/ (build/signoff/CONFIG.sim.BENCH/
for `signoff sim`), with every bench's deck and log in spec/BENCH/CORNER/ and the
judged figures in spec/table.md and spec/values.csv. DRC and LVS reports of
each drawn block land in build/signoff/lna_core/, lna_bias/, lna_ctrl/,
kerf_lna_macro/ and kerf_lna_filled/.

CI runs `.ci/run`, which installs make if it is missing, removes build/, calls
`make test` with an empty HOME and prints its own wall time as its last line.
`make test` runs pytest, the sequencer testbench, `signoff run` on each of
the six configurations in signoff/, the kit's antenna deck (`make
antenna`) and the kit's spacing beside wide lines (`make wide-space`), and
accepts SIGNOFF PASS, or SIGNOFF OPEN where every failure is
on the pending list. The macro's configuration runs its eight rows at tt,
ss_cold, ss_hot and ff_hot, and each planted fault rebuilds only the leaf
that its patch draws. On a clean clone of commit 1168cd4 with 8 cores, an empty HOME
and a bare environment, CI passed in 1050 s: pytest 404 passed, the testbench
27 checks, `signoff run signoff/kerf_lna.toml` SIGNOFF PASS (spec group
379 s, planted faults 358 s; the lock item reads not applicable in a clone
with nothing beside it), kerf_lna_macro.toml, lna_core.toml, lna_bias.toml
and lna_ctrl.toml SIGNOFF PASS, kerf_lna_filled.toml SIGNOFF OPEN on its
listed density, `make antenna` no violation and `make wide-space` no
violation on the three leaves, the macro and its filled copy. `signoff run
signoff/kerf_lna.toml --release -j 5` on commit 4125ad8, in the working
checkout with the lock beside it, gave SIGNOFF PASS with every row met on the
three extracted leaves and every planted fault caught, in 16 minutes (spec
group 603 s, faults 360 s).

## 4. Files

The project is laid out by function.

| Folder | Contents |
|---|---|
| cells/ | SPICE subcircuits, one block a file |
| benches/ | ngspice decks, one bench a file, each a thin deck that sets the mode around a shared body (NAME.inc), and the board around the macro |
| layout/ | the leaves' and the macro's layout scripts, their shared drawing helpers (shapes.py), the LEF writer and the plot generator |
| rtl/, tb/ | the sequencer lna_wake and its testbench |
| model/ | the Verilog-A model, its fit and the model bench, and the transistor two-tone |
| meas/, tests/ | measurement scripts (noise figure, intercept, two-port, wake-up) and the pytest tests, with tests/cases/ and planted faults in tests/faults/ |
| flow/ | the OpenROAD flow of lna_wake, its constraints and its report reader |
| tools/ | set-up script, crossing runs, finger joining of the extraction, the macro's five-corner record, wire resistance and measurements, the kit's antenna and density decks, the kit's spacing beside wide lines, plot generator |
| signoff/ | the main configuration, one of each drawn block, one of the macro and one of its filled copy, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes, layout notes, the macro at five corners, flow, crossings, mismatch at ss_hot, two-tone IIP3, plots |
