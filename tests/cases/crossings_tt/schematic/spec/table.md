| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure, 300 to 960 MHz, from .noise | at most 3.3 | 2.2993 | dB | tt | 2.2993 | 2.2993 | met on the schematic |
| Voltage gain, input pin to loaded output, 300 to 960 MHz | at least 12, at most 18 | 15.176 | dB | tt | 14.892 | 15.176 | met on the schematic |
| Input reflection S11, 300 to 960 MHz | at most -7 | -11.46 | dB | tt | -11.46 | -11.46 | met on the schematic |
| Rollett stability factor K, least from 10 MHz to 10 GHz | at least 1 | 3.7006 |  | tt | 3.7006 | 3.7006 | met on the schematic |
| Noise figure, 300 to 960 MHz, typical (stretch) | at most 2.8 | 2.2993 | dB | tt | 2.2993 | 2.2993 | met on the schematic (stretch) |
| Input reflection S11, 300 to 960 MHz (stretch) | at most -10 | -11.46 | dB | tt | -11.46 | -11.46 | met on the schematic (stretch) |
| Follower current I3, no limit, schematic only | no limit | 2.7158 | mA | tt | 2.7158 | 2.7158 | measured on the schematic (stretch) |
