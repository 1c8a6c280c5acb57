| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 12.525 | dBm | ff_hot | 12.525 | 12.525 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 23.367 | % | ff_hot | 23.367 | 23.367 | met on the schematic |
