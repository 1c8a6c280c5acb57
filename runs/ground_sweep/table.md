| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 12.032 | dB | ss_hot pkg=2.0 | 12.032 | 18.04 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.385 | dB | ff_cold pkg=2.0 | 11.966 | 12.385 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.1078 |  | ff_cold pkg=2.0 | 1.1078 | 33.248 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -4.5608 | dB | ss_hot pkg=2.0 | -15.715 | -4.5608 | missed on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.1078 |  | ff_cold pkg=2.0 | 1.1078 | 5.7811 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0012 |  | ff_cold pkg=0.5 | 1.0012 | 1.002 | met on the schematic |
