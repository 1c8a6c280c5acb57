| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 0.1451 | dBm | ss_hot_rc_low | 0.1451 | 0.1451 | missed on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 3.7528 | % | ss_hot_rc_low | 3.7528 | 3.7528 | missed on the schematic |
