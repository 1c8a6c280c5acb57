| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 86.282 | deg | ss_hot_rc_low | 86.282 | 118.19 | met on the schematic |
