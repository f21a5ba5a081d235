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
 lna_bias:  beta multiplier, start-up, mirrors, filters --> vbp vb2 vcas vb3 vbp2
 lna_ctrl:  kit buffers and power-down clamps           <-- pd fs   (from lna_wake)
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
| vdd, vss | supply | | 1.08 to 1.32 V, ground |

## 2. Results

The table gives each row of the specification with its figure at tt and at
its worst corner. The schematic figures are from
`signoff run signoff/kerf_lna.toml -j 3` on commit 47d0ef6, with junction
areas from the kit and estimated wire loads. The extracted figures are from
`signoff run signoff/kerf_lna.toml -j 4` on commit ad6c09a, with lna_core
taken from its layout (Magic's capacitance extraction, fingers joined by
tools/merge_fingers.py) and lna_bias and lna_ctrl from their schematics.
signoff prints "met on the schematic" for these runs too, because two blocks
have no layout.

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
| Sequencer testbench, failed checks | 0 | 0 | (Icarus) | 0 | (Icarus) |
| Reset test, unknown outputs | 0 | 0 | (Icarus) | 0 | (Icarus) |
| IIP3 at 868 MHz, from the model | -10 dBm min | not built | | | |
| Model against transistors, NF at 868 MHz | 0.3 dB max | not built | | | |
| Sequencer slack and violations after the flow | 0 | not built | | | |
| Noise figure at typical (stretch) | 2.8 dB max | 2.37 dB | | 2.21 dB | |
| S11 (stretch) | -10 dB max | -11.26 dB | -9.09 dB (ss_hot), missed | -13.03 dB | -10.14 dB (ss_hot) |

The drawn core has its own configuration, signoff/lna_core.toml, whose
`signoff run` gives SIGNOFF PASS: no DRC error in the kit's deck, an LVS match
of 24 devices and 12 ports, its gain row met at tt, ss_hot and ff_cold, and
the planted layout fault caught by LVS. The cell is 203.9 by 132.7 um
(doc/layout_notes.rst, doc/plots/lna_core_layout.png).

The shortest benches are also run at the crossings of supply, temperature and
passives that CI leaves out (`make crossings`, doc/crossings.rst) and with
ten mismatch samples at ss_hot (`make mismatch-hot`, doc/mismatch_hot.rst),
on the schematic and on the extracted core. Every row not built or not met,
and every planted fault that no row catches, stands in signoff/pending with
its reason, which CI prints. In the wake bench, ready rises 0.437 us after
the release at every corner.

## 3. Set-up and use

The machine needs `signoff`, ngspice 45 with XSPICE d_cosim, Icarus Verilog
13, KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen (which signoff
runs), make, python3 and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is
the project's sign-off command. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list, so nothing is signed off yet.

Each of the two commands below does the whole set-up on a fresh machine
(missing Debian packages, a Python environment in build/venv with numpy and
pytest, the sequencer build, the core layout and its extraction) before its
work. A bare `make` lists every target.

| Command | What it runs |
|---|---|
| `make typical` | every ngspice bench once at tt, with `signoff sim` (193 s on a clean clone of commit df36c35 with an empty HOME) |
| `make test` | pytest, the sequencer testbench and `signoff run` on each configuration in signoff/ |

Other targets run one job: `make layout`, `make extracted`, `make crossings`,
`make mismatch-hot`, `make probe CORNER=ss_hot` (gm1, I3, saturation margins
and noise shares on the schematic) and `make layout-plot`.

signoff writes each run under build/signoff/CONFIG/ (build/signoff/CONFIG.sim.BENCH/
for `signoff sim`), with every bench's deck and log in spec/BENCH/CORNER/ and the
judged figures in spec/table.md and spec/values.csv. DRC and LVS reports of
the core land in build/signoff/lna_core/.

CI runs `.ci/run`, which installs make if it is missing, removes build/, calls
`make test` with an empty HOME and prints its own wall time as its last line.
On a clean clone of commit d9c0615 with 8 cores, CI took 245 s, of which the
sign-off spec group of signoff/kerf_lna.toml took 182 s. The wake bench at tt
takes about 160 s on one thread with the extracted core and is the longest
run.

## 4. Files

The project is laid out by function.

| Folder | Contents |
|---|---|
| cells/ | SPICE subcircuits, one block a file |
| benches/ | ngspice decks, one bench a file, and the board around the macro |
| layout/ | the core's layout script and its plot generator |
| rtl/, tb/ | the sequencer lna_wake and its testbench |
| meas/, tests/ | the wake-up measurement and the pytest tests, with tests/cases/ and planted faults in tests/faults/ |
| tools/ | set-up script, crossing runs, finger joining of the extraction |
| signoff/ | the two configurations, the copied limits and the pending list |
| doc/ | design review, design notes, layout notes, crossings, mismatch at ss_hot, plots |
