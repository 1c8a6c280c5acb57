| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 15.616 | dBm | ff_cold_rc_high | 15.616 | 15.616 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 35.074 | % | ff_cold_rc_high | 35.074 | 35.074 | met on the schematic |
