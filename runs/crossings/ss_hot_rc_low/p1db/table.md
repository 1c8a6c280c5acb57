| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 9.5119 | dBm | ss_hot_rc_low | 9.5119 | 9.5119 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 14.827 | % | ss_hot_rc_low | 14.827 | 14.827 | missed on the schematic |
