| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 13.05 | dB | ss_hot pkg=2.0 | 13.05 | 18.825 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.324 | dB | ff_cold pkg=2.0 | 11.863 | 12.324 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.0399 |  | ff_cold pkg=2.0 | 1.0399 | 27.938 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -4.4514 | dB | ss_hot pkg=2.0 | -15.648 | -4.4514 | missed on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0389 |  | ff_cold pkg=2.0 | 1.0389 | 2.3559 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0015 |  | ss_hot pkg=2.0 | 1.0015 | 1.0024 | met on the schematic |
