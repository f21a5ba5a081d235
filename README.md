# kerf-lna

kerf-lna is an inductorless low-noise amplifier for 300 to 960 MHz on IHP
SG13G2, built for the receiver of an industrial wireless sensor node. A
shunt-feedback common-source stage matches the 50 ohm source, and a
feed-forward path cancels that stage's channel noise at the output, so the
noise figure stays near 2.2 dB at typical while S11 is -13 dB on the
extracted core. The macro runs from 1.08 to 1.32 V over -40 to 85 C and wakes
from power-down in less than 1 us under its own sequencer, which holds the
coupling networks in a fast-settle state until the bias is up.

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
| rfin | input | RF | 50 ohm input, AC-coupled off chip, DC level near 0.53 V |
| rfout | output | RF | output to the mixer input, DC-coupled, 0.35 to 0.62 V over the corners |
| pd | input | vdd | power-down, active high |
| fs | input | vdd | fast-settle, active high, shorts R2 and R3 |
| lp | input | vdd | listen mode, active high, halves the supply current |
| vdd, vss | supply | | 1.08 to 1.32 V, ground |

## 2. Results

The table gives each row of the specification with its figure at tt and at
its worst corner. The extracted figures are from
`signoff run signoff/kerf_lna.toml -j 4` on commit d1f2ecb, with lna_core
taken from its layout (Magic's capacitance extraction, fingers joined by
tools/merge_fingers.py) and lna_bias and lna_ctrl from their schematics.
The model rows come from the Verilog-A model that the model bench fits at
each corner in that run, and the sequencer rows from Icarus and the OpenROAD
flow in the same run. The schematic figures are from the same command on
commit 47d0ef6, with junction areas from the kit and estimated wire loads.
signoff prints "met on the schematic" for the extracted rows too, because
two blocks have no layout. Every row is met. The datasheet (doc/datasheet.rst)
gives every corner.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst |
|---|---|---|---|---|---|
| Noise figure, 300 to 960 MHz | 3.3 dB max | 2.37 dB | 2.70 dB (ss_hot) | 2.21 dB | 2.52 dB (ss_hot) |
| Noise figure, worst of 10 mismatch samples | 3.3 dB max | 2.50 dB | (tt only) | 2.26 dB | (tt only) |
| Voltage gain, pin to loaded output | 12 to 18 dB | 14.64 to 15.06 dB | 13.64 dB (ss_cold), 15.57 dB (ff_hot) | 15.12 to 15.41 dB | 14.13 dB (ss_cold), 15.94 dB (ff_hot) |
| S11, 300 to 960 MHz | -7 dB max | -11.26 dB | -9.09 dB (ss_hot) | -13.03 dB | -10.14 dB (ss_hot) |
| Rollett K, 10 MHz to 10 GHz | 1 min | 3.94 | 3.16 (ss_hot) | 3.94 | 3.26 (ss_hot) |
| Transient tone gain after wake-up, whole circuit | 12 to 18 dB | 14.70 dB | 13.70 dB (ss_cold) | 15.17 dB | 14.18 dB (ss_cold) |
| Gain within 1 dB after release | 1 us max | 0.196 us | 0.274 us (ss_cold) | 0.196 us | 0.274 us (ss_cold) |
| Output bias within 2% after release | 1 us max | 0.215 us | 0.411 us (ss_hot) | 0.215 us | 0.411 us (ss_hot) |
| Supply current after start-up, lesser of a slow ramp and the zero-current state | 4 mA min | 12.91 mA | 8.31 mA (ss_cold) | 12.91 mA | 8.31 mA (ss_cold) |
| Supply power, amplifier on | 16 mW max | 15.49 mW | (tt only) | 15.49 mW | (tt only) |
| Power-down current | 5 uA max | | 3.41 uA (ff_hot only) | | 3.41 uA (ff_hot only) |
| IIP3 at 868 MHz, 4 MHz spacing, from the model | -10 dBm min | | | -5.41 dBm | -9.34 dBm (ss_cold) |
| Model against transistors, NF at 868 MHz | 0.3 dB max | | | 0.003 dB | (tt only) |
| Sequencer testbench, failed checks | 0 | 0 | (Icarus) | 0 | (Icarus) |
| Reset test, unknown outputs | 0 | 0 | (Icarus) | 0 | (Icarus) |
| Sequencer slack after the flow, setup and hold, slow and fast | 0 ns min | | | 0.125 ns (hold, fast) | |
| Sequencer routing and antenna violations | 0 | | | 0 | |
| Noise figure at typical (stretch) | 2.8 dB max | 2.37 dB | | 2.21 dB | |
| S11 (stretch) | -10 dB max | -11.26 dB | -9.09 dB (ss_hot), missed | -13.03 dB | -10.14 dB (ss_hot) |

The model's IIP3 at ss_cold has the least margin of any row, 0.66 dB
(doc/design_notes.rst, note 23). The transistors' own two-tone on the
extracted core (`make twotone` on commit 3237b2a, doc/iip3_transistors.rst)
gives -5.17 dBm at tt, -8.97 dBm at ss_cold and -6.68 dBm at ss_hot with -40
dBm in each tone, against the model's -5.41, -9.34 and -6.31 dBm. At ss_cold
with -25 and -22.5 dBm in each tone it reads -10.20 and -10.18 dBm, 0.2 dB
below the limit that the model meets: the higher-order products add to the
third-order ones at those levels (doc/design_notes.rst, note 25).

The drawn core has its own configuration, signoff/lna_core.toml, whose
`signoff run` gives SIGNOFF PASS: no DRC error in the kit's deck, an LVS match
of 24 devices and 12 ports, its gain row met at tt, ss_hot and ff_cold, and
the planted layout fault caught by LVS. The cell is 203.9 by 132.7 um
(doc/layout_notes.rst, doc/plots/lna_core_layout.png).

The shortest benches are also run at the crossings of supply, temperature and
passives that CI leaves out (`make crossings`, doc/crossings.rst) and with
ten mismatch samples at ss_hot (`make mismatch-hot`, doc/mismatch_hot.rst),
on the schematic and on the extracted core. In the wake bench, ready rises
0.437 us after the release at every corner.

Of the planted faults, startup_device_missing (caught by the startup row),
i3_feed_narrow (caught by the model's IIP3 row), m5r_source_open (caught by
LVS in signoff/lna_core.toml) and sync_one_flop (caught by the logic
testbench) are caught. Two stay open in signoff/pending, which CI prints,
as listed misses: rf_half_width (S11 -7.36 dB at ss_hot, no row fails) and
fs3_gate_polarity (gain moves by about 0.3 dB). Nothing else is open.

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
| `make typical` | every ngspice bench once at tt, with `signoff sim` (193 s on a clean clone of commit df36c35 with an empty HOME) |
| `make test` | pytest, the sequencer testbench and `signoff run` on each configuration in signoff/ |

Other targets run one job: `make layout`, `make extracted`, `make model`,
`make flow` (the sequencer through OpenROAD), `make crossings`,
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
On a clean clone of commit b1b7997 with 8 cores and an empty HOME, CI took
401 s, of which the spec group of signoff/kerf_lna.toml took 158 s and its
planted faults 195 s. The wake bench at tt takes about 160 s on one thread
with the extracted core and is the longest run.

## 4. Files

The project is laid out by function.

| Folder | Contents |
|---|---|
| cells/ | SPICE subcircuits, one block a file |
| benches/ | ngspice decks, one bench a file, and the board around the macro |
| layout/ | the core's layout script and its plot generator |
| rtl/, tb/ | the sequencer lna_wake and its testbench |
| model/ | the Verilog-A model, its fit and the model bench, and the transistor two-tone |
| meas/, tests/ | measurement scripts (noise figure, intercept, two-port, wake-up) and the pytest tests, with tests/cases/ and planted faults in tests/faults/ |
| flow/ | the OpenROAD flow of lna_wake, its constraints and its report reader |
| tools/ | set-up script, crossing runs, finger joining of the extraction, plot generator |
| signoff/ | the two configurations, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes, layout notes, flow, crossings, mismatch at ss_hot, two-tone IIP3, plots |
