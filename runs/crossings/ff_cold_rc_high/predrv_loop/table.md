| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 120.43 | deg | ff_cold_rc_high | 120.43 | 158.65 | met on the schematic |
