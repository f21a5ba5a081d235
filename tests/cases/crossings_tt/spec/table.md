| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure, 300 to 960 MHz, from .noise | at most 3.3 | 2.5788 | dB | tt | 2.5788 | 2.5788 | met on the schematic |
| Voltage gain, input pin to loaded output, 300 to 960 MHz | at least 12, at most 18 | 14.239 | dB | tt | 14.239 | 14.649 | met on the schematic |
| Input reflection S11, 300 to 960 MHz | at most -7 | -10.25 | dB | tt | -10.25 | -10.25 | met on the schematic |
| Rollett stability factor K, least from 10 MHz to 10 GHz | at least 1 | 3.0437 |  | tt | 3.0437 | 3.0437 | met on the schematic |
| Noise figure, 300 to 960 MHz, typical (stretch) | at most 2.8 | 2.5788 | dB | tt | 2.5788 | 2.5788 | met on the schematic (stretch) |
| Input reflection S11, 300 to 960 MHz (stretch) | at most -10 | -10.25 | dB | tt | -10.25 | -10.25 | met on the schematic (stretch) |
