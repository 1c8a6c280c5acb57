| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-tone IMD3 at 2 dBm output per tone, from the model | at most -30 | -19.191 | dBc | ss_cold | -22.747 | -19.191 | missed on the schematic (stretch) |
| model OP1dB against the transistors, from block simulations at the same corner | at most 0.5 | 0.3185 | dB | ss_hot | 0.1909 | 0.3185 | met on the schematic |
