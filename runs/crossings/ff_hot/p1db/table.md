| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 6.3803 | dBm | ff_hot | 6.3803 | 6.3803 | missed on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 11.64 | % | ff_hot | 11.64 | 11.64 | missed on the schematic |
