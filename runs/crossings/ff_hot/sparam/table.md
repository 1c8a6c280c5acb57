| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.347 | dB | ff_hot | 14.347 | 15.642 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.067 | dB | ff_hot | 11.962 | 12.067 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.8538 |  | ff_hot | 1.8538 | 14.355 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.398 | dB | ff_hot | -10.883 | -10.398 | met on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.2195 |  | ff_hot | 1.2195 | 1.2424 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0019 |  | ff_hot | 1.0019 | 1.0019 | met on the schematic |
