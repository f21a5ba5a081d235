| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure, 300 to 960 MHz, from .noise | at most 3.3 | 2.2967 | dB | tt | 2.2967 | 2.2967 | met on the schematic |
| Voltage gain, input pin to loaded output, 300 to 960 MHz | at least 12, at most 18 | 15.182 | dB | tt | 14.898 | 15.182 | met on the schematic |
| Input reflection S11, 300 to 960 MHz | at most -7 | -11.465 | dB | tt | -11.465 | -11.465 | met on the schematic |
| Rollett stability factor K, least from 10 MHz to 10 GHz | at least 1 | 3.6955 |  | tt | 3.6955 | 3.6955 | met on the schematic |
| Noise figure, 300 to 960 MHz, typical (stretch) | at most 2.8 | 2.2967 | dB | tt | 2.2967 | 2.2967 | met on the schematic (stretch) |
| Input reflection S11, 300 to 960 MHz (stretch) | at most -10 | -11.465 | dB | tt | -11.465 | -11.465 | met on the schematic (stretch) |
| Noise figure, 300 to 960 MHz, listen mode | at most 4 | 3.122 | dB | tt | 3.122 | 3.122 | met on the schematic |
| Voltage gain, input pin to loaded output, 300 to 960 MHz, listen mode | at least 9, at most 18 | 14.028 | dB | tt | 13.392 | 14.028 | met on the schematic |
| Input reflection S11, 300 to 960 MHz, listen mode | at most -7 | -10.518 | dB | tt | -10.518 | -10.518 | met on the schematic |
| Rollett stability factor K, least from 10 MHz to 10 GHz, listen mode | at least 1 | 4.7497 |  | tt | 4.7497 | 4.7497 | met on the schematic |
| Gain drop from the band's greatest to 30 MHz, coupling corners in operation | at most 0.5 | 0.05784 | dB | tt | 0.05784 | 0.05784 | met on the schematic |
| Gain drop from the band's greatest to 30 MHz, coupling corners in operation, listen mode | at most 0.5 | 0.04492 | dB | tt | 0.04492 | 0.04492 | met on the schematic |
| Follower current I3, no limit, schematic only | no limit | 2.722 | mA | tt | 2.722 | 2.722 | measured on the schematic (stretch) |
| Follower current I3, listen mode, no limit, schematic only | no limit | 1.2207 | mA | tt | 1.2207 | 1.2207 | measured on the schematic (stretch) |
