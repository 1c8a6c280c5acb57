| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 15.049 | dB | ss_hot_rc_low | 15.049 | 17.27 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.952 | dB | ss_hot_rc_low | 11.952 | 12.016 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.6999 |  | ss_hot_rc_low | 1.6999 | 11.078 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -12.326 | dB | ss_hot_rc_low | -12.885 | -12.326 | met on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.1891 |  | ss_hot_rc_low | 1.1891 | 1.2102 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0015 |  | ss_hot_rc_low | 1.0015 | 1.0015 | met on the schematic |
