| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -24.794 | dB | ff_cold_rc_high | -46.509 | -24.794 | met on the schematic |
