| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 17.733 | mW | ff_hot | 17.733 | 17.733 | met on the schematic |
