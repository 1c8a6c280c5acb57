| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 11.444 | dBm | ff_cold_rc_high | 11.444 | 11.444 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 23.841 | % | ff_cold_rc_high | 23.841 | 23.841 | met on the schematic |
