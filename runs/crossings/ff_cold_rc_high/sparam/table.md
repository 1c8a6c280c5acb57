| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 15.294 | dB | ff_cold_rc_high | 15.294 | 16.334 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.095 | dB | ff_cold_rc_high | 12.001 | 12.095 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.4115 |  | ff_cold_rc_high | 1.4115 | 11.175 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -8.7291 | dB | ff_cold_rc_high | -9.2662 | -8.7291 | missed on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.1858 |  | ff_cold_rc_high | 1.1858 | 1.2454 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0024 |  | ff_cold_rc_high | 1.0024 | 1.0024 | met on the schematic |
