| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 17.596 | mW | ff_hot | 17.596 | 17.596 | met on the schematic |
