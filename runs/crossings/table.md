## sparam at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.347 | dB | ff_hot | 14.347 | 15.642 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.067 | dB | ff_hot | 11.962 | 12.067 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.8538 |  | ff_hot | 1.8538 | 14.355 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.398 | dB | ff_hot | -10.883 | -10.398 | met on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.2195 |  | ff_hot | 1.2195 | 1.2424 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0019 |  | ff_hot | 1.0019 | 1.0019 | met on the schematic |

- elapsed 15 s
- signoff sim exit status 0

## p1db at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 12.837 | dBm | ff_hot | 12.837 | 12.837 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 24.568 | % | ff_hot | 24.568 | 24.568 | met on the schematic |

- elapsed 412 s
- signoff sim exit status 0

## predrv_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 113.21 | deg | ff_hot | 113.21 | 157.31 | met on the schematic |

- elapsed 8 s
- signoff sim exit status 0

## stab_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -24.278 | dB | ff_hot | -44.917 | -24.278 | met on the schematic |
| peak loop gain of the RC stability feedback around the array, 0.1 to 15 GHz, both ranges, idle and raised bias | at most -6 | -24.278 | dB | ff_hot | -44.323 | -24.278 | met on the schematic |

- elapsed 16 s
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
| quiescent supply power, high range, from a transient | at most 40 | 17.733 | mW | ff_hot | 17.733 | 17.733 | met on the schematic |

- elapsed 13 s
- signoff sim exit status 0

## sparam at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 15.049 | dB | ss_hot_rc_low | 15.049 | 17.27 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.952 | dB | ss_hot_rc_low | 11.952 | 12.016 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.6999 |  | ss_hot_rc_low | 1.6999 | 11.078 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -12.326 | dB | ss_hot_rc_low | -12.885 | -12.326 | met on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.1891 |  | ss_hot_rc_low | 1.1891 | 1.2102 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0015 |  | ss_hot_rc_low | 1.0015 | 1.0015 | met on the schematic |

- elapsed 14 s
- signoff sim exit status 0

## p1db at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 10.801 | dBm | ss_hot_rc_low | 10.801 | 10.801 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 17.733 | % | ss_hot_rc_low | 17.733 | 17.733 | met on the schematic |

- elapsed 355 s
- signoff sim exit status 0

## predrv_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 82.587 | deg | ss_hot_rc_low | 82.587 | 120.45 | met on the schematic |

- elapsed 7 s
- signoff sim exit status 0

## stab_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -23.315 | dB | ss_hot_rc_low | -42.339 | -23.315 | met on the schematic |
| peak loop gain of the RC stability feedback around the array, 0.1 to 15 GHz, both ranges, idle and raised bias | at most -6 | -23.315 | dB | ss_hot_rc_low | -42.339 | -23.315 | met on the schematic |

- elapsed 16 s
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

- elapsed 16 s
- signoff sim exit status 0

## sparam at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 16.017 | dB | ff_cold_rc_high | 16.017 | 17.224 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 12.139 | dB | ff_cold_rc_high | 12.069 | 12.139 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 1.5116 |  | ff_cold_rc_high | 1.5116 | 11.66 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -8.5217 | dB | ff_cold_rc_high | -8.9687 | -8.5217 | missed on the schematic (stretch) |
| Rollett K, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.2235 |  | ff_cold_rc_high | 1.2235 | 1.2333 | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 15 GHz, both ranges, idle and raised bias | at least 1 | 1.0024 |  | ff_cold_rc_high | 1.0024 | 1.0024 | met on the schematic |

- elapsed 17 s
- signoff sim exit status 0

## p1db at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 15.616 | dBm | ff_cold_rc_high | 15.616 | 15.616 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 35.074 | % | ff_cold_rc_high | 35.074 | 35.074 | met on the schematic |

- elapsed 505 s
- signoff sim exit status 0

## predrv_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 109.74 | deg | ff_cold_rc_high | 109.74 | 151.47 | met on the schematic |

- elapsed 9 s
- signoff sim exit status 0

## stab_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -21.782 | dB | ff_cold_rc_high | -45.033 | -21.782 | met on the schematic |
| peak loop gain of the RC stability feedback around the array, 0.1 to 15 GHz, both ranges, idle and raised bias | at most -6 | -21.782 | dB | ff_cold_rc_high | -44.363 | -21.782 | met on the schematic |

- elapsed 17 s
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

- elapsed 13 s
- signoff sim exit status 0

