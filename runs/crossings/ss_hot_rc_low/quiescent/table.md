| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 21.572 | mW | ss_hot_rc_low | 21.572 | 21.572 | met on the schematic |
