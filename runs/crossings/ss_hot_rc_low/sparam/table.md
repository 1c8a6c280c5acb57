| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 15.13 | dB | ss_hot_rc_low | 15.13 | 15.557 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.713 | dB | ss_hot_rc_low | 11.713 | 11.971 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 2.7659 |  | ss_hot_rc_low | 2.7659 | 12.887 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -19.422 | dB | ss_hot_rc_low | -20.83 | -19.422 | met on the schematic (stretch) |
