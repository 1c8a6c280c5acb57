| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.035 | dB | ff_hot | 14.035 | 15.383 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.542 | dB | ff_hot | 11.542 | 11.877 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 3.4195 |  | ff_hot | 3.4195 | 38.949 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -13.156 | dB | ff_hot | -13.207 | -13.156 | met on the schematic (stretch) |
