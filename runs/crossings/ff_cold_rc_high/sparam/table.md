| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 15.694 | dB | ff_cold_rc_high | 15.694 | 16.896 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.586 | dB | ff_cold_rc_high | 11.586 | 11.886 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 2.7398 |  | ff_cold_rc_high | 2.7398 | 39.244 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.975 | dB | ff_cold_rc_high | -11.232 | -10.975 | met on the schematic (stretch) |
