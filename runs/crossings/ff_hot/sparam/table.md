| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.567 | dB | ff_hot | 14.567 | 15.128 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.759 | dB | ff_hot | 11.759 | 12.224 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.9823 |  | ff_hot | 1.9823 | 12.747 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -19.666 | dB | ff_hot | -19.854 | -19.666 | met on the schematic (stretch) |
