| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.872 | dB | ff_cold_rc_high | 14.872 | 15.955 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.684 | dB | ff_cold_rc_high | 11.684 | 11.958 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 2.4051 |  | ff_cold_rc_high | 2.4051 | 35.232 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.981 | dB | ff_cold_rc_high | -11.122 | -10.981 | met on the schematic (stretch) |
