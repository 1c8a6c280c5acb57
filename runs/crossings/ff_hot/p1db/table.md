| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 11.977 | dBm | ff_hot | 11.977 | 11.977 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 21.86 | % | ff_hot | 21.86 | 21.86 | met on the schematic |
