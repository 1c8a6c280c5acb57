| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 12.349 | mW | ff_cold_rc_high | 12.349 | 12.349 | met on the schematic |
