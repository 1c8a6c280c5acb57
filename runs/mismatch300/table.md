| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 15.259 | dB | tt | 15.259 | 16.85 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.052 | dB | tt | 11.997 | 12.052 | met on the schematic |
| sigma of the gain step at 2.0 GHz under mismatch; 3-sigma at most 0.4 dB | at most 0.1333 | 0.055586 | dB | tt, sigma of 300 samples | 0.055586 | 0.055586 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.647 |  | tt | 1.647 | 13.556 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -11.443 | dB | tt | -12.247 | -11.443 | met on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.2084 |  | tt | 1.2084 | 1.2264 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0019 |  | tt | 1.0019 | 1.0019 | met on the schematic |
