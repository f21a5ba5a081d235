# kerf-lna

kerf-lna is an inductorless low-noise amplifier for 300 to 960 MHz on IHP
SG13G2, built for the receiver of an industrial wireless sensor node. A
shunt-feedback common-source stage matches the 50 ohm source, and a
feed-forward path cancels that stage's channel noise at the output, so the
noise figure stays near 2.2 dB at typical while S11 is -13 dB on the
extracted core. The macro runs from 1.08 to 1.32 V over -40 to 85 C and wakes
from power-down in less than 1 us under its own sequencer, which holds the
coupling networks in a fast-settle state until the bias is up. A listen mode
(pin lp) halves the supply power to 7.7 mW at typical while the input stays
matched and the noise stays cancelled, for the part of a listen window spent
looking for a preamble.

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

 lna_core:  lna_match and lna_cancel, drawn (layout/lna_core.py)
 lna_cancel also holds the replicas of M2a and M5 that set vb2 and vbp2.
 lna_bias:  beta multiplier with its listen-mode segment, start-up, mirrors,
            filters --> vbp vb2 vcas vb3 vbp2
 lna_ctrl:  kit buffers and power-down clamps           <-- pd fs (from lna_wake), lp
```

The matching stage sets Zin near 1/gm1. M1's drain noise appears at X and Y
with the same sign while the signal at Y is inverted, so it cancels at rfout
when gm2/gm3 = 1 + R_F/RS. R_F is 250 ohm, so the ratio is 6. R_B of the
beta multiplier is one third rsil and two thirds rppd, which holds gm1 within
4% over temperature at each process corner.

The macro's pins are listed below.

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
its worst corner, in full mode. The extracted figures are from
`signoff run signoff/kerf_lna.toml --release -j 5` on commit a6e6438, which
gave SIGNOFF PASS, with lna_core taken from its layout (Magic's capacitance
extraction, fingers joined by tools/merge_fingers.py) and lna_bias and
lna_ctrl from their schematics. The model rows come from the Verilog-A model
that the model bench fits at each corner in that run, and the sequencer rows
from Icarus and the OpenROAD flow in the same run. The schematic figures are
from the same command on commit 47d0ef6, before the listen mode, with
junction areas from the kit and estimated wire loads. signoff prints "met on
the schematic" for the extracted rows too, because two blocks have no
layout. Every row is met. The datasheet (doc/datasheet.rst) gives every
corner.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst |
|---|---|---|---|---|---|
| Noise figure, 300 to 960 MHz | 3.3 dB max | 2.37 dB | 2.70 dB (ss_hot) | 2.21 dB | 2.52 dB (ss_hot) |
| Noise figure, worst of 10 mismatch samples | 3.3 dB max | 2.50 dB | (tt only) | 2.27 dB | (tt only) |
| Voltage gain, pin to loaded output | 12 to 18 dB | 14.64 to 15.06 dB | 13.64 dB (ss_cold), 15.57 dB (ff_hot) | 15.12 to 15.42 dB | 14.14 dB (ss_cold), 15.95 dB (ff_hot) |
| S11, 300 to 960 MHz | -7 dB max | -11.26 dB | -9.09 dB (ss_hot) | -13.04 dB | -10.15 dB (ss_hot) |
| Rollett K, 10 MHz to 10 GHz | 1 min | 3.94 | 3.16 (ss_hot) | 3.94 | 3.25 (ss_hot) |
| Transient tone gain after wake-up, whole circuit | 12 to 18 dB | 14.70 dB | 13.70 dB (ss_cold) | 15.17 dB | 14.19 dB (ss_cold) |
| Gain within 1 dB after release | 1 us max | 0.196 us | 0.274 us (ss_cold) | 0.215 us | 0.294 us (ss_cold) |
| Output bias within 2% after release | 1 us max | 0.215 us | 0.411 us (ss_hot) | 0.235 us | 0.450 us (ss_hot) |
| Supply current after start-up, lesser of a slow ramp and the zero-current state | 4 mA min | 12.91 mA | 8.31 mA (ss_cold) | 12.94 mA | 8.33 mA (ss_cold) |
| Supply power, amplifier on | 16 mW max | 15.49 mW | (tt only) | 15.52 mW | (tt only) |
| Power-down current | 5 uA max | | 3.41 uA (ff_hot only) | | 3.51 uA (ff_hot only) |
| IIP3 at 868 MHz, 4 MHz spacing, from the model | -10 dBm min | | | -5.40 dBm | -9.34 dBm (ss_cold) |
| Model against transistors, NF at 868 MHz | 0.3 dB max | | | 0.003 dB | (tt only) |
| Sequencer testbench, failed checks | 0 | 0 | (Icarus) | 0 | (Icarus) |
| Reset test, unknown outputs | 0 | 0 | (Icarus) | 0 | (Icarus) |
| Sequencer slack after the flow, setup and hold, slow and fast | 0 ns min | | | 0.125 ns (hold, fast) | |
| Sequencer routing and antenna violations | 0 | | | 0 | |
| Noise figure at typical (stretch) | 2.8 dB max | 2.37 dB | | 2.21 dB | |
| S11 (stretch), joined view | -10 dB max | -11.26 dB | -9.09 dB (ss_hot), missed | -13.04 dB | -10.15 dB (ss_hot) |

The listen mode (lp high) and the two checks of the cancellation and the
coupling corners are the project's own rows, in signoff/kerf_lna.toml beside
the included limits. The table gives them from the same release run,
extracted core.

| Row | Limit | tt | Worst |
|---|---|---|---|
| Supply power, listen mode | 8 mW max | 7.68 mW | (tt only) |
| Noise figure, listen mode | 4.0 dB max | 3.02 dB | 3.34 dB (ss_hot) |
| Noise figure, listen mode, worst of 10 mismatch samples | 4.0 dB max | 3.09 dB | (tt only) |
| Voltage gain, listen mode | 9 to 18 dB | 13.65 to 14.27 dB | 12.39 dB (ss_cold), 14.96 dB (ff_hot) |
| S11, listen mode | -7 dB max | -11.37 dB | -8.87 dB (ss_hot) |
| Rollett K, listen mode | 1 min | 4.94 | 4.56 (ff_hot) |
| Supply current after start-up, listen mode | 2 mA min | 6.40 mA | 4.04 mA (ss_cold) |
| Mode change, gain within 1 dB and bias within 2%, both directions | 1 us max | 0.078 us | 0.157 us (ss_hot) |
| Wake-up into listen mode, gain and bias | 1 us max | 0.215, 0.274 us | 0.353 us (ss_cold), 0.548 us (ss_hot) |
| Residue of M1's noise referred to X, 300 and 960 MHz, full mode | 0.55, 0.65 max | 0.18, 0.29 | 0.39, 0.49 (ss_hot) |
| Same, listen mode | 0.60, 0.75 max | 0.22, 0.35 | 0.43, 0.55 (ss_hot) |
| Gain drop to 30 MHz, full and listen mode | 0.5 dB max | 0.06, 0.05 dB | 0.23, 0.22 dB (ff_cold) |

The rows use the core's extraction with its MOS fingers joined, which is the
kit's own model of a multi-finger device. signoff's own split extraction of
signoff/lna_core.toml counts each finger's outer fringe and adds about
0.5 pF at X: S11 is -10.86 dB at tt and -8.85 dB at ss_hot there in full
mode, and -9.92 and -8.08 dB in listen mode, with Cx 1.63 and 1.65 pF
against 1.14 pF joined (`signoff sim` of ac and listen_ac on a configuration
that includes signoff/lna_core.toml, commit a6e6438). The S11 rows hold on
both views. The S11 stretch row is met on the joined view only.

The transistors' input 1 dB compression point is -10.59 dBm at tt, -10.41
dBm at ss_cold and -12.93 dBm at ss_hot in full mode and -10.16 dBm at tt in
listen mode (`make compression` on commit a613f80, doc/compression.rst). S12
is -41 dB or less and S22 -10.8 dB or less in the band at every corner (sp
bench, datasheet section 4.2).

The model's IIP3 at ss_cold has the least margin of any row, 0.66 dB, as
before the listen mode. The transistors' own two-tone at ss_cold reads
-10.20 dBm with -25 dBm in each tone (`make twotone` on commit 3237b2a,
doc/iip3_transistors.rst), 0.2 dB below the limit that the model meets, and
the follower M3's current sets those products: at the tones' peaks it nearly
cuts off (`make headroom` on commit 9140064, doc/iip3_headroom.rst,
doc/design_notes.rst, note 33).

The drawn core has its own configuration, signoff/lna_core.toml, whose
`signoff run` gives SIGNOFF PASS: no DRC error in the kit's deck, an LVS match
of 24 devices and 12 ports, its gain row met at tt, ss_hot and ff_cold, and
the planted layout fault caught by LVS. The cell is 203.9 by 132.7 um
(doc/layout_notes.rst, doc/plots/lna_core_layout.png).

The shortest benches are also run at the crossings of supply, temperature and
passives that CI leaves out (`make crossings`, doc/crossings.rst) and with
ten mismatch samples at ss_hot (`make mismatch-hot`, doc/mismatch_hot.rst),
on the schematic and on the extracted core, in full mode, before the listen
mode was built; the listen mode has not been run at the crossings. In the
wake bench, ready rises 0.437 us after the release at every corner.

Every planted fault is caught: startup_device_missing by the startup row,
i3_feed_narrow by the model's IIP3 row, m5r_source_open by LVS in
signoff/lna_core.toml, sync_one_flop by the logic testbench, rf_half_width
by the cancellation row at 960 MHz and fs3_gate_polarity by the coupling
row. signoff/pending is empty.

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
pytest and matplotlib, the sequencer build, the core layout and its
extraction, and the model compiled by OpenVAF) before its work. A bare `make` lists every target.

| Command | What it runs |
|---|---|
| `make typical` | every ngspice bench once at tt, with `signoff sim`, one after another (193 s on a clean clone of commit df36c35, before the listen mode; it has not been timed since, and the mode bench alone takes about 5 minutes at tt) |
| `make test` | pytest, the sequencer testbench and `signoff run` on each configuration in signoff/ |

Other targets run one job: `make layout`, `make extracted`, `make model`,
`make flow` (the sequencer through OpenROAD), `make compression` (the
transistors' input P1dB), `make headroom` (device margins under two tones at
ss_cold), `make crossings`,
`make mismatch-hot`, `make probe CORNER=ss_hot` (gm1, I3, saturation margins
and noise shares on the schematic), `make twotone` (the transistors' two-tone
IIP3 beside the model's), `make plots` (the datasheet plots) and
`make layout-plot`.

signoff writes each run under build/signoff/CONFIG/ (build/signoff/CONFIG.sim.BENCH/
for `signoff sim`), with every bench's deck and log in spec/BENCH/CORNER/ and the
judged figures in spec/table.md and spec/values.csv. DRC and LVS reports of
the core land in build/signoff/lna_core/.

CI runs `.ci/run`, which installs make if it is missing, removes build/, calls
`make test` with an empty HOME and prints its own wall time as its last line.
On a clean clone of commit ba890c5 with 8 cores, an empty HOME and a bare
environment, CI passed in 1122 s: pytest 297 passed, the testbench 27
checks, `signoff run signoff/kerf_lna.toml` SIGNOFF PASS (its spec group
500 s, its planted faults 527 s; the lock item reads not applicable in a
clone with nothing beside it) and `signoff run signoff/lna_core.toml`
SIGNOFF PASS. The mode bench at tt takes about 5 minutes on one thread with
the extracted core and is the longest run. `signoff run
signoff/kerf_lna.toml --release -j 5` on commit a6e6438, in the working
checkout with the lock beside it, gave SIGNOFF PASS with every row met and
every planted fault caught; the netlists, benches and configuration it read
differ from ba890c5's only by two comment lines in cells/lna_bias.spice.

## 4. Files

The project is laid out by function.

| Folder | Contents |
|---|---|
| cells/ | SPICE subcircuits, one block a file |
| benches/ | ngspice decks, one bench a file, each a thin deck that sets the mode around a shared body (NAME.inc), and the board around the macro |
| layout/ | the core's layout script and its plot generator |
| rtl/, tb/ | the sequencer lna_wake and its testbench |
| model/ | the Verilog-A model, its fit and the model bench, and the transistor two-tone |
| meas/, tests/ | measurement scripts (noise figure, intercept, two-port, wake-up) and the pytest tests, with tests/cases/ and planted faults in tests/faults/ |
| flow/ | the OpenROAD flow of lna_wake, its constraints and its report reader |
| tools/ | set-up script, crossing runs, finger joining of the extraction, plot generator |
| signoff/ | the two configurations, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes, layout notes, flow, crossings, mismatch at ss_hot, two-tone IIP3, plots |
