| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 |  | deg |  |  |  | not measured |
