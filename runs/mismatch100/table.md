| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.087 | dB | ss_hot | 14.087 | 15.146 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.906 | dB | ss_hot | 11.906 | 12.033 | met on the schematic |
| sigma of the gain step at 2.0 GHz under mismatch; 3-sigma at most 0.4 dB | at most 0.1333 | 0.056297 | dB | ss_hot, sigma of 100 samples | 0.056297 | 0.056297 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.6842 |  | ss_hot | 1.6842 | 12.405 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -7.7997 | dB | ss_hot | -8.1314 | -7.7997 | missed on the schematic (stretch) |
