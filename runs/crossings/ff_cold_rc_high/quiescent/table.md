| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 13.926 | mW | ff_cold_rc_high | 13.926 | 13.926 | met on the schematic |
