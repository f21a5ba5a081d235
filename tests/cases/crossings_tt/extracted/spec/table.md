| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure, 300 to 960 MHz, from .noise | at most 3.3 | 2.2093 | dB | tt | 2.2093 | 2.2093 | met |
| Voltage gain, input pin to loaded output, 300 to 960 MHz | at least 12, at most 18 | 15.449 | dB | tt | 15.156 | 15.449 | met |
| Input reflection S11, 300 to 960 MHz | at most -7 | -13.131 | dB | tt | -13.131 | -13.131 | met |
| Rollett stability factor K, least from 10 MHz to 10 GHz | at least 1 | 3.9441 |  | tt | 3.9441 | 3.9441 | met |
| Noise figure, 300 to 960 MHz, typical (stretch) | at most 2.8 | 2.2093 | dB | tt | 2.2093 | 2.2093 | met (stretch) |
| Input reflection S11, 300 to 960 MHz (stretch) | at most -10 | -13.131 | dB | tt | -13.131 | -13.131 | met (stretch) |
| Noise figure, 300 to 960 MHz, listen mode | at most 4 | 3.0157 | dB | tt | 3.0157 | 3.0157 | met |
| Voltage gain, input pin to loaded output, 300 to 960 MHz, listen mode | at least 9, at most 18 | 14.3 | dB | tt | 13.684 | 14.3 | met |
| Input reflection S11, 300 to 960 MHz, listen mode | at most -7 | -11.456 | dB | tt | -11.456 | -11.456 | met |
| Rollett stability factor K, least from 10 MHz to 10 GHz, listen mode | at least 1 | 4.9415 |  | tt | 4.9415 | 4.9415 | met |
| Gain drop from the band's greatest to 30 MHz, coupling corners in operation | at most 0.5 | 0.06417 | dB | tt | 0.06417 | 0.06417 | met |
| Gain drop from the band's greatest to 30 MHz, coupling corners in operation, listen mode | at most 0.5 | 0.04622 | dB | tt | 0.04622 | 0.04622 | met |
