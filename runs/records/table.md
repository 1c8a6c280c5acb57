| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-tone IMD3 at 2 dBm output per tone, from the model | at most -30 | -19.542 | dBc | ss_cold | -23.041 | -19.542 | missed on the schematic (stretch) |
| model OP1dB against the transistors, from block simulations at the same corner | at most 0.5 | 0.4382 | dB | ss_hot | 0.1973 | 0.4382 | met on the schematic |
| gain step between ranges in the model, from the cascade of the block S-parameters, 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.836 | dB | ss_hot | 11.836 | 12.112 | met on the schematic |
