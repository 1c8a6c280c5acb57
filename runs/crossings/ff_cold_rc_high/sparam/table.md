| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 16.017 | dB | ff_cold_rc_high | 16.017 | 17.224 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.139 | dB | ff_cold_rc_high | 12.069 | 12.139 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.5116 |  | ff_cold_rc_high | 1.5116 | 11.66 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -8.5217 | dB | ff_cold_rc_high | -8.9687 | -8.5217 | missed on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.2235 |  | ff_cold_rc_high | 1.2235 | 1.2333 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0024 |  | ff_cold_rc_high | 1.0024 | 1.0024 | met on the schematic |
