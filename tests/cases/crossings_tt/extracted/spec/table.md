| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure, 300 to 960 MHz, from .noise | at most 3.3 | 2.2146 | dB | tt | 2.2146 | 2.2146 | met on the schematic |
| Voltage gain, input pin to loaded output, 300 to 960 MHz | at least 12, at most 18 | 15.408 | dB | tt | 15.115 | 15.408 | met on the schematic |
| Input reflection S11, 300 to 960 MHz | at most -7 | -13.035 | dB | tt | -13.035 | -13.035 | met on the schematic |
| Rollett stability factor K, least from 10 MHz to 10 GHz | at least 1 | 3.9428 |  | tt | 3.9428 | 3.9428 | met on the schematic |
| Noise figure, 300 to 960 MHz, typical (stretch) | at most 2.8 | 2.2146 | dB | tt | 2.2146 | 2.2146 | met on the schematic (stretch) |
| Input reflection S11, 300 to 960 MHz (stretch) | at most -10 | -13.035 | dB | tt | -13.035 | -13.035 | met on the schematic (stretch) |
