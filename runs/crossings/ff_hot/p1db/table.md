| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 12.349 | dBm | ff_hot | 12.349 | 12.349 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 21.016 | % | ff_hot | 21.016 | 21.016 | met on the schematic |
