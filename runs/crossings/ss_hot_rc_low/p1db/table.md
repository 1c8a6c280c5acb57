| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 10.801 | dBm | ss_hot_rc_low | 10.801 | 10.801 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 17.733 | % | ss_hot_rc_low | 17.733 | 17.733 | met on the schematic |
