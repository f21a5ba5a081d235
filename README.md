# kerf-lna

kerf-lna is an inductorless low-noise amplifier for 300 to 960 MHz on IHP
SG13G2, built for the receiver of an industrial wireless sensor node. A
shunt-feedback common-source stage matches the 50 ohm source, and a
feed-forward path cancels that stage's channel noise at the output, so the
noise figure stays near 2.2 dB at typical while S11 is -13 dB on the
extracted layout. The macro runs from 1.08 to 1.32 V over -40 to 85 C and wakes
from power-down in less than 1 us under its own sequencer, which holds the
coupling networks in a fast-settle state until the bias is up. A listen mode
(pin lp) halves the supply power to 7.7 mW at typical while the input stays
matched and the noise stays cancelled, for the part of a listen window spent
looking for a preamble. The whole macro is drawn, 262 by 347 um, with a LEF
abstract for the chip's integrator; with the wires' resistance its noise
figure at 85 C and 1.08 V is 3.6 dB, over the 3.3 dB limit (section 2).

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

 lna_core:  lna_match and lna_cancel (layout/lna_core.py)
 lna_cancel also holds the replicas of M2a and M5 that set vb2 and vbp2.
 lna_bias:  beta multiplier with its listen-mode segment, start-up, mirrors,
            filters --> vbp vb2 vcas vb3 vbp2 (layout/lna_bias.py)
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
Metal2, and vdd and vss are TopMetal1 straps on both sides, with pins at
their north and south ends (doc/macro_pins.rst gives every pin shape).

| Pin | Direction | Domain | Description |
|---|---|---|---|
| rfin | input | RF | 50 ohm input, AC-coupled off chip, DC level near 0.53 V (0.51 V in listen mode) |
| rfout | output | RF | output to the mixer input, DC-coupled, 0.35 to 0.62 V over the corners in full mode and 0.41 to 0.72 V in listen mode |
| pd | input | vdd | power-down, active high |
| fs | input | vdd | fast-settle, active high, shorts R2 and R3 |
| lp | input | vdd | listen mode, active high, halves the supply current |
| vdd, vss | supply | | 1.08 to 1.32 V, ground |

## 2. Results

The table gives each row of the specification with its figure at tt and at
its worst corner, in full mode. The figures are from
`signoff run signoff/kerf_lna.toml --release` on commit 931730a, which gave
SIGNOFF PASS, with every leaf (lna_core, lna_bias and lna_ctrl) taken from
its layout: Magic's capacitance extraction of each, MOS fingers joined by
tools/merge_fingers.py. The model rows come from the Verilog-A model that the
model bench fits at each corner in that run, and the sequencer rows from
Icarus and the OpenROAD flow in the same run. signoff prints "met on the
schematic" for the wake-up and mode-change rows, because their benches drive
the sequencer through kit gates (sg13g2_buf_1, sg13g2_or2_1) that are
simulated from the kit's netlists; every block of the macro is extracted
there too. The datasheet (doc/datasheet.rst) gives every corner.

| Row | Limit | tt | Worst |
|---|---|---|---|
| Noise figure, 300 to 960 MHz | 3.3 dB max | 2.21 dB | 2.52 dB (ss_hot) |
| Noise figure, worst of 10 mismatch samples | 3.3 dB max | 2.28 dB | (tt only) |
| Voltage gain, pin to loaded output | 12 to 18 dB | 15.15 to 15.45 dB | 14.16 dB (ss_cold), 15.99 dB (ff_hot) |
| S11, 300 to 960 MHz | -7 dB max | -13.11 dB | -10.19 dB (ss_hot) |
| Rollett K, 10 MHz to 10 GHz | 1 min | 3.95 | 3.25 (ss_hot) |
| Transient tone gain after wake-up, whole circuit | 12 to 18 dB | 15.21 dB | 14.21 dB (ss_cold) |
| Gain within 1 dB after release | 1 us max | 0.235 us | 0.333 us (ss_hot) |
| Output bias within 2% after release | 1 us max | 0.255 us | 0.529 us (ss_hot) |
| Supply current after start-up, lesser of a slow ramp and the zero-current state | 4 mA min | 12.96 mA | 8.34 mA (ss_cold) |
| Supply power, amplifier on | 16 mW max | 15.56 mW | (tt only) |
| Power-down current | 5 uA max | | 3.51 uA (ff_hot only) |
| IIP3 at 868 MHz, 4 MHz spacing, from the model | -10 dBm min | -5.34 dBm | -9.29 dBm (ss_cold) |
| Model against transistors, NF at 868 MHz | 0.3 dB max | 0.003 dB | (tt only) |
| Sequencer testbench, failed checks | 0 | 0 | (Icarus) |
| Reset test, unknown outputs | 0 | 0 | (Icarus) |
| Sequencer slack after the flow, setup and hold, slow and fast | 0 ns min | 0.125 ns (hold, fast) | |
| Sequencer routing and antenna violations | 0 | 0 | |
| Noise figure at typical (stretch) | 2.8 dB max | 2.21 dB | |
| S11 (stretch) | -10 dB max | -13.11 dB | -10.19 dB (ss_hot) |

The listen mode (lp high) and the two checks of the cancellation and the
coupling corners are the project's own rows, in signoff/kerf_lna.toml beside
the included limits. The table gives them from the same release run.

| Row | Limit | tt | Worst |
|---|---|---|---|
| Supply power, listen mode | 8 mW max | 7.70 mW | (tt only) |
| Noise figure, listen mode | 4.0 dB max | 3.02 dB | 3.34 dB (ss_hot) |
| Noise figure, listen mode, worst of 10 mismatch samples | 4.0 dB max | 3.14 dB | (tt only) |
| Voltage gain, listen mode | 9 to 18 dB | 13.68 to 14.30 dB | 12.41 dB (ss_cold), 15.00 dB (ff_hot) |
| S11, listen mode | -7 dB max | -11.44 dB | -8.92 dB (ss_hot) |
| Rollett K, listen mode | 1 min | 4.95 | 4.56 (ff_hot) |
| Supply current after start-up, listen mode | 2 mA min | 6.41 mA | 4.05 mA (ss_cold) |
| Mode change, gain within 1 dB and bias within 2%, both directions | 1 us max | 0.078 us | 0.157 us (ss_hot) |
| Wake-up into listen mode, gain and bias | 1 us max | 0.255, 0.294 us | 0.392 us (ss_cold), 0.607 us (ss_hot) |
| Residue of M1's noise referred to X, 300 and 960 MHz, full mode | 0.55, 0.65 max | 0.18, 0.29 | 0.39, 0.49 (ss_hot) |
| Same, listen mode | 0.60, 0.75 max | 0.22, 0.35 | 0.43, 0.55 (ss_hot) |
| Gain drop to 30 MHz, full and listen mode | 0.5 dB max | 0.06, 0.05 dB | 0.23, 0.22 dB (ff_cold) |

The rows above use capacitance-only extractions of the leaves, which leave
out the wiring between them and every wire's resistance. The macro's own
configuration, signoff/kerf_lna_macro.toml, checks DRC, LVS and the LEF
abstract of the whole drawn macro and runs four rows on signoff's extraction
of it with the wires' resistance, every finger a device. Its `signoff run`
on commit 931730a gave SIGNOFF OPEN: three rows met and the noise figure
at ss_hot missed by 0.31 dB, which signoff/pending lists.

| Row, whole macro with wire resistance | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Voltage gain | 12 to 18 dB | 12.69 to 13.84 dB | 12.13 to 13.53 dB | 12.48 to 13.53 dB |
| S11 | -7 dB max | -8.71 dB | -7.16 dB | -10.66 dB |
| Noise figure | 3.3 dB max | 3.30 dB | 3.61 dB, missed | 3.18 dB |
| Rollett K | 1 min | 3.13 | 2.81 | 3.77 |

Against the same extraction with capacitance only on the layout as first
drawn (14.63 to 15.05 dB, NF 2.37 and 2.71 dB at tt and ss_hot), the wires
cost 1.2 to 2.0 dB of gain and about 0.9 dB of NF. As first drawn the
macro gave 10.56 dB of gain and 4.77 dB of NF on that view; a layout review
(doc/design_review.rst, section 8) traced the loss to M2A's ground and the
input wiring, and both were redrawn (doc/design_notes.rst, note 42). The
bias lines vbp2 and vcas still reach their filter capacitors through about
80 ohm, the next share of the loss, and were not changed. The same review
found an antenna ratio of about 410 on M1's gates in the kit's antenna
deck, which signoff does not run, and no fill blockage over the RF nodes;
neither is fixed. Each drawn leaf has a configuration of its own
(signoff/lna_core.toml, lna_bias.toml, lna_ctrl.toml), and each gave SIGNOFF
PASS on commit 931730a: no DRC error in the kit's deck, an LVS match, and
one row on the block as drawn at tt, ss_hot and ff_cold (datasheet section
9, doc/layout_notes.rst).

The transistors' input 1 dB compression point is -10.61 dBm at tt, -10.41
dBm at ss_cold and -12.95 dBm at ss_hot in full mode and -10.16 dBm at tt in
listen mode (`make compression` on commit 931730a, three extracted leaves,
doc/compression.rst).

The model's IIP3 at ss_cold has the least margin of any row, 0.71 dB. The
transistors' own two-tone at ss_cold reads -10.20 dBm with -25 dBm in each
tone (`make twotone` on commit 3237b2a, extracted core with the bias and
control schematics, doc/iip3_transistors.rst), 0.2 dB below the limit that
the model meets, and the follower M3's current sets those products: at the
tones' peaks it nearly cuts off (`make headroom` on commit 9140064,
doc/iip3_headroom.rst, doc/design_notes.rst, note 33). Neither was run again
with the bias and control blocks drawn.

The ac, noise and sp benches of both modes are also run at the crossings of
supply, temperature and passives that CI leaves out (`make crossings`,
doc/crossings.rst) and with ten mismatch samples at ss_hot (`make
mismatch-hot`, doc/mismatch_hot.rst), on the schematic and on the three
extracted leaves, on commit b71c888, before the layout changes of design
note 42. Every binding row is met there. On the
extracted view the worst are NF 2.53 dB, S11 -10.20 dB and K 2.43 in full
mode and NF 3.33 dB and S11 -8.93 dB in listen mode, and the ss_hot mismatch
samples reach 2.60 dB (full) and 3.50 dB (listen). In the wake bench, ready
rises 0.437 us after the release at every corner.

Every planted fault is caught: startup_device_missing by the startup row and
i3_feed_narrow by the model's IIP3 row, each with the bias's layout script
patched alike and the extraction rebuilt; m5r_source_open by LVS in
signoff/lna_core.toml; pins_pd_fs_swapped by LVS in
signoff/kerf_lna_macro.toml; sync_one_flop by the logic testbench;
rf_half_width by the cancellation row at 960 MHz; and fs3_gate_polarity by
the coupling row. signoff/pending holds one row, the whole macro's noise
figure at ss_hot with wire resistance.

## 3. Set-up and use

The machine needs `signoff`, ngspice 45 with XSPICE d_cosim, Icarus Verilog
13, OpenVAF, KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen
(which signoff runs), OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and
OpenROAD, make, python3 and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is
the project's sign-off command. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list, so nothing is signed off yet.

Each of the two commands below does the whole set-up on a fresh machine
(missing Debian packages, a Python environment in build/venv with numpy,
pytest and matplotlib, the sequencer build, the three leaves' layouts and
their extractions, the macro and its LEF abstract, and the model compiled by
OpenVAF) before its work. A bare `make` lists every target.

| Command | What it runs |
|---|---|
| `make typical` | every ngspice bench once at tt, with `signoff sim`, one after another (193 s on a clean clone of commit df36c35, before the listen mode; it has not been timed since, and the mode bench alone takes about 5 minutes at tt) |
| `make test` | pytest, the sequencer testbench and `signoff run` on each configuration in signoff/ |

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
table).

signoff writes each run under build/signoff/CONFIG/ (build/signoff/CONFIG.sim.BENCH/
for `signoff sim`), with every bench's deck and log in spec/BENCH/CORNER/ and the
judged figures in spec/table.md and spec/values.csv. DRC and LVS reports of
each drawn block land in build/signoff/lna_core/, lna_bias/, lna_ctrl/ and
kerf_lna_macro/.

CI runs `.ci/run`, which installs make if it is missing, removes build/, calls
`make test` with an empty HOME and prints its own wall time as its last line.
`make test` runs `signoff run` on each of the five configurations in
signoff/ and accepts SIGNOFF PASS, or SIGNOFF OPEN where every failure is on
the pending list, which is the macro's noise figure at ss_hot. On a clean
clone of commit 0269a3e with 8 cores, an empty HOME and a bare environment,
CI passed in 1484 s: pytest 334 passed, the testbench 27 checks,
`signoff run signoff/kerf_lna.toml` SIGNOFF PASS (spec group 649 s, planted
faults 661 s; the lock item reads not applicable in a clone with nothing
beside it), signoff/lna_core.toml, lna_bias.toml and lna_ctrl.toml SIGNOFF
PASS, and signoff/kerf_lna_macro.toml SIGNOFF OPEN on its pending row.
`signoff run signoff/kerf_lna.toml --release -j 5` on commit 931730a, in the
working checkout with the lock beside it, gave SIGNOFF PASS with every row
met on the three extracted leaves and every planted fault caught, in 29
minutes (spec group 993 s, faults 721 s).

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
| tools/ | set-up script, crossing runs, finger joining of the extraction, plot generator |
| signoff/ | the main configuration, one of each drawn block and one of the macro, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes, layout notes, flow, crossings, mismatch at ss_hot, two-tone IIP3, plots |
