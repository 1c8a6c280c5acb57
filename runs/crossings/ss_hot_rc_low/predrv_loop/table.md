| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 86.163 | deg | ss_hot_rc_low | 86.163 | 122.01 | met on the schematic |
