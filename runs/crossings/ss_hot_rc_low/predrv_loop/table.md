| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 82.587 | deg | ss_hot_rc_low | 82.587 | 120.45 | met on the schematic |
