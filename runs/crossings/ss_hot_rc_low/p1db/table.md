| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 10.242 | dBm | ss_hot_rc_low | 10.242 | 10.242 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 16.168 | % | ss_hot_rc_low | 16.168 | 16.168 | met on the schematic |
