| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 15.604 | dBm | ff_cold_rc_high | 15.604 | 15.604 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 32.597 | % | ff_cold_rc_high | 32.597 | 32.597 | met on the schematic |
