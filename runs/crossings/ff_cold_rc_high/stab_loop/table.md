| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -21.782 | dB | ff_cold_rc_high | -45.033 | -21.782 | met on the schematic |
| peak loop gain of the RC stability feedback around the array, 0.1 to 15 GHz, both ranges, idle and raised bias | at most -6 | -21.782 | dB | ff_cold_rc_high | -44.363 | -21.782 | met on the schematic |
