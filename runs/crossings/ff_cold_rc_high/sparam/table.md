| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 16.081 | dB | ff_cold_rc_high | 16.081 | 16.669 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.51 | dB | ff_cold_rc_high | 11.952 | 12.51 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.0057 |  | ff_cold_rc_high | 1.0057 | 11.02 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -17.891 | dB | ff_cold_rc_high | -19.709 | -17.891 | met on the schematic (stretch) |
