| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias from a 1 us and a 1 ms supply ramp to its current within 5% | at most 10 | 0 | us | ff_cold_rc_high | 0 | 0 | met on the schematic |
