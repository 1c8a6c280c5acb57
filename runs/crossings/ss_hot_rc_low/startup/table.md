| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias from a 1 us and a 1 ms supply ramp to its current within 5% | at most 10 | 0 | us | ss_hot_rc_low | 0 | 0 | met on the schematic |
