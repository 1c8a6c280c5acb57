| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 13.024 | dB | ss_hot pkg=2.0 | 13.024 | 17.064 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.251 | dB | tt pkg=2.0 | 11.854 | 12.251 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.0101 |  | tt pkg=2.0 | 1.0101 | 22.312 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -4.7727 | dB | ss_hot pkg=2.0 | -14.484 | -4.7727 | missed on the schematic (stretch) |
