| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 16.297 | mW | ff_hot | 16.297 | 16.297 | met on the schematic |
