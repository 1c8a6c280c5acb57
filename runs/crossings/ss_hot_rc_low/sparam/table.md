| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 13.87 | dB | ss_hot_rc_low | 13.87 | 15.79 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.649 | dB | ss_hot_rc_low | 11.649 | 11.98 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 2.8922 |  | ss_hot_rc_low | 2.8922 | 23.615 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.563 | dB | ss_hot_rc_low | -10.83 | -10.563 | met on the schematic (stretch) |
