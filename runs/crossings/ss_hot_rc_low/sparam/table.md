| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.421 | dB | ss_hot_rc_low | 14.421 | 16.465 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.563 | dB | ss_hot_rc_low | 11.563 | 11.925 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 3.1813 |  | ss_hot_rc_low | 3.1813 | 27.706 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.581 | dB | ss_hot_rc_low | -10.831 | -10.581 | met on the schematic (stretch) |
