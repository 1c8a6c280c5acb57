| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 13.12 | dB | ss_hot pkg=2.0 | 13.12 | 18.878 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.342 | dB | ff_cold pkg=2.0 | 11.873 | 12.342 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.076 |  | ff_cold pkg=2.0 | 1.076 | 31.052 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -4.4528 | dB | ss_hot pkg=2.0 | -15.671 | -4.4528 | missed on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0373 |  | ff_cold pkg=2.0 | 1.0373 | 2.5425 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0012 |  | ss_hot pkg=2.0 | 1.0012 | 1.0024 | met on the schematic |
