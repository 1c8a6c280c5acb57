## sparam at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.035 | dB | ff_hot | 14.035 | 15.383 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.542 | dB | ff_hot | 11.542 | 11.877 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 3.4195 |  | ff_hot | 3.4195 | 38.949 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -13.156 | dB | ff_hot | -13.207 | -13.156 | met on the schematic (stretch) |

- elapsed 12 s
- signoff sim exit status 0

## p1db at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 12.525 | dBm | ff_hot | 12.525 | 12.525 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 23.367 | % | ff_hot | 23.367 | 23.367 | met on the schematic |

- elapsed 263 s
- signoff sim exit status 0

## predrv_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 110.49 | deg | ff_hot | 110.49 | 146.77 | met on the schematic |

- elapsed 8 s
- signoff sim exit status 0

## stab_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -26.148 | dB | ff_hot | -45.72 | -26.148 | met on the schematic |

- elapsed 11 s
- signoff sim exit status 0

## startup at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias from a 1 us and a 1 ms supply ramp to its current within 5% | at most 10 | 0 | us | ff_hot | 0 | 0 | met on the schematic |

- elapsed 1 s
- signoff sim exit status 0

## quiescent at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 17.596 | mW | ff_hot | 17.596 | 17.596 | met on the schematic |

- elapsed 12 s
- signoff sim exit status 0

## sparam at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.421 | dB | ss_hot_rc_low | 14.421 | 16.465 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.563 | dB | ss_hot_rc_low | 11.563 | 11.925 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 3.1813 |  | ss_hot_rc_low | 3.1813 | 27.706 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.581 | dB | ss_hot_rc_low | -10.831 | -10.581 | met on the schematic (stretch) |

- elapsed 11 s
- signoff sim exit status 0

## p1db at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 10.242 | dBm | ss_hot_rc_low | 10.242 | 10.242 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 16.168 | % | ss_hot_rc_low | 16.168 | 16.168 | met on the schematic |

- elapsed 257 s
- signoff sim exit status 0

## predrv_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 86.282 | deg | ss_hot_rc_low | 86.282 | 118.19 | met on the schematic |

- elapsed 8 s
- signoff sim exit status 0

## stab_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -25.701 | dB | ss_hot_rc_low | -43.57 | -25.701 | met on the schematic |

- elapsed 11 s
- signoff sim exit status 0

## startup at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias from a 1 us and a 1 ms supply ramp to its current within 5% | at most 10 | 0 | us | ss_hot_rc_low | 0 | 0 | met on the schematic |

- elapsed 2 s
- signoff sim exit status 0

## quiescent at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 22.194 | mW | ss_hot_rc_low | 22.194 | 22.194 | met on the schematic |

- elapsed 12 s
- signoff sim exit status 0

## sparam at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 15.694 | dB | ff_cold_rc_high | 15.694 | 16.896 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.586 | dB | ff_cold_rc_high | 11.586 | 11.886 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 2.7398 |  | ff_cold_rc_high | 2.7398 | 39.244 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.975 | dB | ff_cold_rc_high | -11.232 | -10.975 | met on the schematic (stretch) |

- elapsed 13 s
- signoff sim exit status 0

## p1db at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 15.313 | dBm | ff_cold_rc_high | 15.313 | 15.313 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 33.663 | % | ff_cold_rc_high | 33.663 | 33.663 | met on the schematic |

- elapsed 330 s
- signoff sim exit status 0

## predrv_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 109.23 | deg | ff_cold_rc_high | 109.23 | 142.26 | met on the schematic |

- elapsed 10 s
- signoff sim exit status 0

## stab_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -24.465 | dB | ff_cold_rc_high | -46.1 | -24.465 | met on the schematic |

- elapsed 12 s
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
| quiescent supply power, high range, from a transient | at most 40 | 13.811 | mW | ff_cold_rc_high | 13.811 | 13.811 | met on the schematic |

- elapsed 13 s
- signoff sim exit status 0

