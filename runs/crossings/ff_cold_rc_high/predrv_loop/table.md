| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 109.74 | deg | ff_cold_rc_high | 109.74 | 151.47 | met on the schematic |
