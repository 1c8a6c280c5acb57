| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 13.355 | dB | ff_hot | 13.355 | 14.573 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.631 | dB | ff_hot | 11.631 | 11.941 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 3.0847 |  | ff_hot | 3.0847 | 32.78 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -13.057 | dB | ff_hot | -13.223 | -13.057 | met on the schematic (stretch) |
