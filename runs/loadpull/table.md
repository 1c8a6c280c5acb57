## Gain step into VSWR 2:1 at tt

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.91 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.22 | 90 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 12.39 | 90 | 1.90 |
| Lowest step | 50 ohm | 12.07 | - | 2.10 |
| Highest step | 50 ohm | 12.11 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 14.65 | - | 1.90 |

## Gain step into VSWR 2:1 at ss_hot

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.90 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.15 | 120 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 10.75 | 120 | 1.90 |
| Lowest step | 50 ohm | 12.01 | - | 2.10 |
| Highest step | 50 ohm | 12.08 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 13.09 | - | 1.90 |

## Gain step into VSWR 2:1 at ss_cold

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 12.02 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.20 | 120 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 10.82 | 120 | 1.90 |
| Lowest step | 50 ohm | 12.11 | - | 2.10 |
| Highest step | 50 ohm | 12.14 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 13.17 | - | 1.90 |

## Gain step into VSWR 2:1 at ff_cold

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.87 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.32 | 120 | 2.10 |
| Lowest high-range gain | VSWR 2:1 | 14.01 | 90 | 1.90 |
| Lowest step | 50 ohm | 12.14 | - | 2.00 |
| Highest step | 50 ohm | 12.15 | - | 2.10 |
| Lowest high-range gain | 50 ohm | 16.23 | - | 1.90 |
