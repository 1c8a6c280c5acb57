## sparam at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.567 | dB | ff_hot | 14.567 | 15.128 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.759 | dB | ff_hot | 11.759 | 12.224 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.9823 |  | ff_hot | 1.9823 | 12.747 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -19.666 | dB | ff_hot | -19.854 | -19.666 | met on the schematic (stretch) |

- elapsed 2 s
- signoff sim exit status 0

## p1db at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 6.3803 | dBm | ff_hot | 6.3803 | 6.3803 | missed on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 11.64 | % | ff_hot | 11.64 | 11.64 | missed on the schematic |

- elapsed 21 s
- signoff sim exit status 1

## predrv_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 |  | deg |  |  |  | not measured |

- elapsed 2 s
- signoff sim exit status 1

## stab_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -14.936 | dB | ff_hot | -31.599 | -14.936 | met on the schematic |

- elapsed 2 s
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
| quiescent supply power, high range, from a transient | at most 40 | 16.297 | mW | ff_hot | 16.297 | 16.297 | met on the schematic |

- elapsed 1 s
- signoff sim exit status 0

## sparam at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 15.13 | dB | ss_hot_rc_low | 15.13 | 15.557 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.713 | dB | ss_hot_rc_low | 11.713 | 11.971 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 2.7659 |  | ss_hot_rc_low | 2.7659 | 12.887 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -19.422 | dB | ss_hot_rc_low | -20.83 | -19.422 | met on the schematic (stretch) |

- elapsed 2 s
- signoff sim exit status 0

## p1db at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 0.1451 | dBm | ss_hot_rc_low | 0.1451 | 0.1451 | missed on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 3.7528 | % | ss_hot_rc_low | 3.7528 | 3.7528 | missed on the schematic |

- elapsed 21 s
- signoff sim exit status 1

## predrv_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 |  | deg |  |  |  | not measured |

- elapsed 2 s
- signoff sim exit status 1

## stab_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -16.202 | dB | ss_hot_rc_low | -30.137 | -16.202 | met on the schematic |

- elapsed 2 s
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
| quiescent supply power, high range, from a transient | at most 40 | 21.572 | mW | ss_hot_rc_low | 21.572 | 21.572 | met on the schematic |

- elapsed 2 s
- signoff sim exit status 0

## sparam at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 16.081 | dB | ff_cold_rc_high | 16.081 | 16.669 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.51 | dB | ff_cold_rc_high | 11.952 | 12.51 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.0057 |  | ff_cold_rc_high | 1.0057 | 11.02 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -17.891 | dB | ff_cold_rc_high | -19.709 | -17.891 | met on the schematic (stretch) |

- elapsed 2 s
- signoff sim exit status 0

## p1db at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 11.444 | dBm | ff_cold_rc_high | 11.444 | 11.444 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 23.841 | % | ff_cold_rc_high | 23.841 | 23.841 | met on the schematic |

- elapsed 26 s
- signoff sim exit status 0

## predrv_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 |  | deg |  |  |  | not measured |

- elapsed 3 s
- signoff sim exit status 1

## stab_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -9.8331 | dB | ff_cold_rc_high | -31.611 | -9.8331 | met on the schematic |

- elapsed 3 s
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
| quiescent supply power, high range, from a transient | at most 40 | 12.349 | mW | ff_cold_rc_high | 12.349 | 12.349 | met on the schematic |

- elapsed 3 s
- signoff sim exit status 0

