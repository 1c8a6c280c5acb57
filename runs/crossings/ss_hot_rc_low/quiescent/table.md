| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 22.194 | mW | ss_hot_rc_low | 22.194 | 22.194 | met on the schematic |
