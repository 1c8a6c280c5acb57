| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 13.614 | dB | ff_hot | 13.614 | 14.701 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.891 | dB | ff_hot | 11.891 | 12.021 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.7469 |  | ff_hot | 1.7469 | 13.816 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.077 | dB | ff_hot | -10.5 | -10.077 | met on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.2114 |  | ff_hot | 1.2114 | 1.2448 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0019 |  | ff_hot | 1.0019 | 1.0019 | met on the schematic |
