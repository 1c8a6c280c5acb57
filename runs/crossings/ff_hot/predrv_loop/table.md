| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 113.21 | deg | ff_hot | 113.21 | 157.31 | met on the schematic |
