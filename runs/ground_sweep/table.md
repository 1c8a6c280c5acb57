| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 11.861 | dB | ss_hot pkg=2.0 | 11.861 | 17.983 | missed on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.38 | dB | ff_cold pkg=2.0 | 11.978 | 12.38 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.0595 |  | ff_cold pkg=2.0 | 1.0595 | 28.921 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -4.5737 | dB | ss_hot pkg=2.0 | -15.673 | -4.5737 | missed on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 0.9522 |  | ss_cold pkg=2.0 | 0.9522 | 2.4552 | missed on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 0.9981 |  | ss_cold pkg=2.0 | 0.9981 | 1.0014 | missed on the schematic |
