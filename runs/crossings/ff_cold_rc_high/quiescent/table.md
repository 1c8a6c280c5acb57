| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 13.811 | mW | ff_cold_rc_high | 13.811 | 13.811 | met on the schematic |
