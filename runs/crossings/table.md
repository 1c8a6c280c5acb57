## sparam at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 13.614 | dB | ff_hot | 13.614 | 14.701 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.891 | dB | ff_hot | 11.891 | 12.021 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.7469 |  | ff_hot | 1.7469 | 13.816 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.077 | dB | ff_hot | -10.5 | -10.077 | met on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.2114 |  | ff_hot | 1.2114 | 1.2448 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0019 |  | ff_hot | 1.0019 | 1.0019 | met on the schematic |

- elapsed 21 s
- signoff sim exit status 0

## p1db at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 11.977 | dBm | ff_hot | 11.977 | 11.977 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 21.86 | % | ff_hot | 21.86 | 21.86 | met on the schematic |

- elapsed 453 s
- signoff sim exit status 0

## predrv_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 125.85 | deg | ff_hot | 125.85 | 167.79 | met on the schematic |

- elapsed 9 s
- signoff sim exit status 0

## stab_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -18.499 | dB | ff_hot | -39.286 | -18.499 | met on the schematic |
| peak loop gain of the RC stability feedback around the array, 0.1 to 15 GHz, both ranges, idle and raised bias | at most -6 | -18.499 | dB | ff_hot | -39.286 | -18.499 | met on the schematic |

- elapsed 19 s
- signoff sim exit status 0

## startup at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias from a 1 us and a 1 ms supply ramp to its current within 5% | at most 10 | 0 | us | ff_hot | 0 | 0 | met on the schematic |

- elapsed 2 s
- signoff sim exit status 0

## quiescent at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 17.733 | mW | ff_hot | 17.733 | 17.733 | met on the schematic |

- elapsed 14 s
- signoff sim exit status 0

## sparam at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.72 | dB | ss_hot_rc_low | 14.72 | 16.654 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.86 | dB | ss_hot_rc_low | 11.86 | 11.974 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.645 |  | ss_hot_rc_low | 1.645 | 10.969 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -13.665 | dB | ss_hot_rc_low | -14.163 | -13.665 | met on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.1858 |  | ss_hot_rc_low | 1.1858 | 1.2144 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0015 |  | ss_hot_rc_low | 1.0015 | 1.0015 | met on the schematic |

- elapsed 18 s
- signoff sim exit status 0

## p1db at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 9.5119 | dBm | ss_hot_rc_low | 9.5119 | 9.5119 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 14.827 | % | ss_hot_rc_low | 14.827 | 14.827 | missed on the schematic |

- elapsed 455 s
- signoff sim exit status 1

## predrv_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 86.163 | deg | ss_hot_rc_low | 86.163 | 122.01 | met on the schematic |

- elapsed 10 s
- signoff sim exit status 0

## stab_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -17.682 | dB | ss_hot_rc_low | -36.799 | -17.682 | met on the schematic |
| peak loop gain of the RC stability feedback around the array, 0.1 to 15 GHz, both ranges, idle and raised bias | at most -6 | -17.682 | dB | ss_hot_rc_low | -36.799 | -17.682 | met on the schematic |

- elapsed 18 s
- signoff sim exit status 0

## startup at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias from a 1 us and a 1 ms supply ramp to its current within 5% | at most 10 | 0 | us | ss_hot_rc_low | 0 | 0 | met on the schematic |

- elapsed 1 s
- signoff sim exit status 0

## quiescent at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 22.336 | mW | ss_hot_rc_low | 22.336 | 22.336 | met on the schematic |

- elapsed 15 s
- signoff sim exit status 0

## sparam at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 15.294 | dB | ff_cold_rc_high | 15.294 | 16.334 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.095 | dB | ff_cold_rc_high | 12.001 | 12.095 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.4115 |  | ff_cold_rc_high | 1.4115 | 11.175 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -8.7291 | dB | ff_cold_rc_high | -9.2662 | -8.7291 | missed on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.1858 |  | ff_cold_rc_high | 1.1858 | 1.2454 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0024 |  | ff_cold_rc_high | 1.0024 | 1.0024 | met on the schematic |

- elapsed 24 s
- signoff sim exit status 0

## p1db at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 15.357 | dBm | ff_cold_rc_high | 15.357 | 15.357 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 33.995 | % | ff_cold_rc_high | 33.995 | 33.995 | met on the schematic |

- elapsed 601 s
- signoff sim exit status 0

## predrv_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 120.43 | deg | ff_cold_rc_high | 120.43 | 158.65 | met on the schematic |

- elapsed 10 s
- signoff sim exit status 0

## stab_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -15.765 | dB | ff_cold_rc_high | -39.402 | -15.765 | met on the schematic |
| peak loop gain of the RC stability feedback around the array, 0.1 to 15 GHz, both ranges, idle and raised bias | at most -6 | -15.765 | dB | ff_cold_rc_high | -39.402 | -15.765 | met on the schematic |

- elapsed 20 s
- signoff sim exit status 0

## startup at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias from a 1 us and a 1 ms supply ramp to its current within 5% | at most 10 | 0 | us | ff_cold_rc_high | 0 | 0 | met on the schematic |

- elapsed 1 s
- signoff sim exit status 0

## quiescent at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 13.926 | mW | ff_cold_rc_high | 13.926 | 13.926 | met on the schematic |

- elapsed 16 s
- signoff sim exit status 0

