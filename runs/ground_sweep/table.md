| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 12.369 | dB | ss_hot pkg=2.0 | 12.369 | 18.149 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.254 | dB | ff_cold pkg=2.0 | 11.837 | 12.254 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.0191 |  | ff_cold pkg=2.0 | 1.0191 | 27.041 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -4.8279 | dB | ss_hot pkg=2.0 | -15.99 | -4.8279 | missed on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0191 |  | ff_cold pkg=2.0 | 1.0191 | 2.3819 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0015 |  | ff_cold pkg=0.5 | 1.0015 | 1.0024 | met on the schematic |
