| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.125 | dB | tt | 14.125 | 15.538 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.643 | dB | tt | 11.643 | 11.939 | met on the schematic |
| sigma of the gain step at 2.0 GHz under mismatch; 3-sigma at most 0.4 dB | at most 0.1333 | 0.056552 | dB | tt, sigma of 300 samples | 0.056552 | 0.056552 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 2.7267 |  | tt | 2.7267 | 29.862 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -15.234 | dB | tt | -15.307 | -15.234 | met on the schematic (stretch) |
