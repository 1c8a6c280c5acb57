| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -26.564 | dB | ff_hot | -46.222 | -26.564 | met on the schematic |
