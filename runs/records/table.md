| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-tone IMD3 at 2 dBm output per tone, from the model | at most -30 | -19.907 | dBc | ss_cold | -25.14 | -19.907 | missed on the schematic (stretch) |
| model OP1dB against the transistors, from block simulations at the same corner | at most 0.5 | 0.4737 | dB | ss_hot | 0.2336 | 0.4737 | met on the schematic |
