| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 22.336 | mW | ss_hot_rc_low | 22.336 | 22.336 | met on the schematic |
