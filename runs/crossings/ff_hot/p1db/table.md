| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 12.837 | dBm | ff_hot | 12.837 | 12.837 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 24.568 | % | ff_hot | 24.568 | 24.568 | met on the schematic |
