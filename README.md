# kerf-lna

kerf-lna is an inductorless low-noise amplifier for 300 to 960 MHz on IHP
SG13G2, built for the receiver of an industrial wireless sensor node. A
shunt-feedback common-source stage matches the 50 ohm source, and a
feed-forward path cancels that stage's channel noise at the output, so the
noise figure stays near 2.6 dB at typical while S11 is -10 dB. The macro runs
from 1.08 to 1.32 V over -40 to 85 C and wakes from power-down in less than
1 us under its own sequencer, which holds the coupling networks in a
fast-settle state until the bias is up.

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

 lna_cancel also holds the replicas of M2a and M5 that set vb2 and vbp2.
 lna_bias:  beta multiplier, start-up, mirrors, filters --> vbp vb2 vcas vb3 vbp2
 lna_ctrl:  kit buffers and power-down clamps           <-- pd fs   (from lna_wake)
```

The matching stage sets Zin near 1/gm1. M1's drain noise appears at X and Y
with the same sign while the signal at Y is inverted, so it cancels at rfout
when gm2/gm3 = 1 + R_F/RS. R_F is 250 ohm, so the ratio is 6.

## 2. Results

The table gives each row of the specification with its figure at tt and at
its worst corner. Every figure is from the schematic (no layout is drawn yet),
from the sign-off run `signoff run signoff/kerf_lna.toml` on commit a5a49d2,
with junction areas from the kit and estimated wire loads.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Noise figure, 300 to 960 MHz | 3.3 dB max | 2.58 dB | 3.08 dB (ss_hot) | schematic |
| Noise figure, worst of 10 mismatch samples | 3.3 dB max | 2.68 dB | (tt only) | schematic |
| Voltage gain, pin to loaded output | 12 to 18 dB | 14.24 to 14.65 dB | 13.13 dB (ss_hot) | schematic |
| S11, 300 to 960 MHz | -7 dB max | -10.25 dB | -8.03 dB (ss_hot) | schematic |
| Rollett K, 10 MHz to 10 GHz | 1 min | 3.04 | 2.34 (ss_hot) | schematic |
| Transient tone gain after wake-up, whole circuit | 12 to 18 dB | 14.29 dB | 13.21 dB (ss_hot) | schematic |
| Gain within 1 dB after release | 1 us max | 0.20 us | 0.27 us (ss_hot) | schematic |
| Output bias within 2% after release | 1 us max | 0.22 us | 0.41 us (ss_hot) | schematic |
| Supply current after a slow ramp (bias started) | 4 mA min | 12.58 mA | 9.17 mA (ss_hot) | schematic |
| Supply power, amplifier on | 16 mW max | 15.10 mW | (tt only) | schematic |
| Power-down current | 5 uA max | | 3.07 uA (ff_hot only) | schematic |
| Sequencer testbench, failed checks | 0 | 0 | (Icarus) | RTL |
| Reset test, unknown outputs | 0 | 0 | (Icarus) | RTL |
| IIP3 at 868 MHz, from the model | -10 dBm min | not built | | model |
| Model against transistors, NF at 868 MHz | 0.3 dB max | not built | | model |
| Sequencer slack and violations after the flow | 0 | not built | | flow |
| Noise figure at typical (stretch) | 2.8 dB max | 2.58 dB | | schematic |
| S11 (stretch) | -10 dB max | -10.25 dB | -8.03 dB (ss_hot), missed | schematic |

Every row not built or not met stands in signoff/pending with its reason,
which CI prints. In the wake bench, ready rises 0.437 us after the release at
every corner.

## 3. Set-up and use

The machine needs `signoff`, ngspice 45 with XSPICE d_cosim, Icarus Verilog
13, make, python3 and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the
project's sign-off command. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list, so nothing is signed off yet.

Each of the two commands below does the whole set-up on a fresh machine
(missing Debian packages, a Python environment in build/venv with numpy and
pytest, and the sequencer build) before its work.

| Command | What it runs |
|---|---|
| `tools/kerf.sh typical` | every ngspice bench once at tt, with `signoff sim` |
| `tools/kerf.sh test` | pytest, the sequencer testbench and `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which calls `tools/kerf.sh test` with an empty HOME after
removing build/, and prints its own wall time as its last line. On a clean
clone of commit 194e0b5 with 8 cores, CI took 153 s and the sign-off run
within it about 2 min. The wake bench at tt takes about 90 s on one thread
and is the longest run.

## 4. Files

The project is laid out by function.

| Folder | Contents |
|---|---|
| cells/ | SPICE subcircuits, one block a file |
| benches/ | ngspice decks, one bench a file, and the board around the macro |
| rtl/, tb/ | the sequencer lna_wake and its testbench |
| meas/, tests/ | the wake-up measurement and its pytest tests, planted faults in tests/faults/ |
| signoff/ | the configuration, the copied limits and the pending list |
| doc/ | design review and design notes |
| tools/ | set-up and run script |
