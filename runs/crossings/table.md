## sparam at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 13.355 | dB | ff_hot | 13.355 | 14.573 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.631 | dB | ff_hot | 11.631 | 11.941 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 3.0847 |  | ff_hot | 3.0847 | 32.78 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -13.057 | dB | ff_hot | -13.223 | -13.057 | met on the schematic (stretch) |

- elapsed 12 s
- signoff sim exit status 0

## p1db at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 12.349 | dBm | ff_hot | 12.349 | 12.349 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 21.016 | % | ff_hot | 21.016 | 21.016 | met on the schematic |

- elapsed 253 s
- signoff sim exit status 0

## predrv_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 110.44 | deg | ff_hot | 110.44 | 146.72 | met on the schematic |

- elapsed 7 s
- signoff sim exit status 0

## stab_loop at ff_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -26.564 | dB | ff_hot | -46.222 | -26.564 | met on the schematic |

- elapsed 12 s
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
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 13.87 | dB | ss_hot_rc_low | 13.87 | 15.79 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.649 | dB | ss_hot_rc_low | 11.649 | 11.98 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 2.8922 |  | ss_hot_rc_low | 2.8922 | 23.615 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.563 | dB | ss_hot_rc_low | -10.83 | -10.563 | met on the schematic (stretch) |

- elapsed 11 s
- signoff sim exit status 0

## p1db at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 9.7397 | dBm | ss_hot_rc_low | 9.7397 | 9.7397 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 14.053 | % | ss_hot_rc_low | 14.053 | 14.053 | missed on the schematic |

- elapsed 421 s
- signoff sim exit status 1

## predrv_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 86.235 | deg | ss_hot_rc_low | 86.235 | 118.17 | met on the schematic |

- elapsed 19 s
- signoff sim exit status 0

## stab_loop at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -25.922 | dB | ss_hot_rc_low | -43.892 | -25.922 | met on the schematic |

- elapsed 30 s
- signoff sim exit status 0

## startup at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias from a 1 us and a 1 ms supply ramp to its current within 5% | at most 10 | 0 | us | ss_hot_rc_low | 0 | 0 | met on the schematic |

- elapsed 4 s
- signoff sim exit status 0

## quiescent at ss_hot_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 22.194 | mW | ss_hot_rc_low | 22.194 | 22.194 | met on the schematic |

- elapsed 39 s
- signoff sim exit status 0

## sparam at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal S21, high range, 1.9 to 2.1 GHz | at least 12 | 14.872 | dB | ff_cold_rc_high | 14.872 | 15.955 | met on the schematic |
| gain step between ranges, 12.0 dB within 0.6 dB, at each frequency from 1.9 to 2.1 GHz | at least 11.4, at most 12.6 | 11.684 | dB | ff_cold_rc_high | 11.684 | 11.958 | met on the schematic |
| Rollett K, least from 0.1 to 6 GHz, each range | at least 1 | 2.4051 |  | ff_cold_rc_high | 2.4051 | 35.232 | met on the schematic |
| input match, both ranges, 1.9 to 2.1 GHz | at most -10 | -10.981 | dB | ff_cold_rc_high | -11.122 | -10.981 | met on the schematic (stretch) |

- elapsed 36 s
- signoff sim exit status 0

## p1db at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 1 dB compression, high range, 2.0 GHz | at least 8 | 15.604 | dBm | ff_cold_rc_high | 15.604 | 15.604 | met on the schematic |
| PAE at OP1dB, high range, 2.0 GHz, with pre-driver and bias in the DC power | at least 15 | 32.597 | % | ff_cold_rc_high | 32.597 | 32.597 | met on the schematic |

- elapsed 541 s
- signoff sim exit status 0

## predrv_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the pre-driver's resistive feedback loop, with its real source and load | at least 45 | 109.19 | deg | ff_cold_rc_high | 109.19 | 142.25 | met on the schematic |

- elapsed 11 s
- signoff sim exit status 0

## stab_loop at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak loop gain of the RC stability feedback around the array, 0.1 to 6 GHz, both ranges, idle and raised bias; under -6 dB no phase can reach -1 | at most -6 | -24.794 | dB | ff_cold_rc_high | -46.509 | -24.794 | met on the schematic |

- elapsed 16 s
- signoff sim exit status 0

## startup at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias from a 1 us and a 1 ms supply ramp to its current within 5% | at most 10 | 0 | us | ff_cold_rc_high | 0 | 0 | met on the schematic |

- elapsed 2 s
- signoff sim exit status 0

## quiescent at ff_cold_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply power, high range, from a transient | at most 40 | 13.811 | mW | ff_cold_rc_high | 13.811 | 13.811 | met on the schematic |

- elapsed 16 s
- signoff sim exit status 0

