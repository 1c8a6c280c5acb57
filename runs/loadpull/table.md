## Gain step into VSWR 2:1 at tt

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.92 | 270 | 1.90 |
| Highest step | VSWR 2:1 | 12.22 | 90 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 12.29 | 90 | 1.90 |
| Lowest step | 50 ohm | 12.08 | - | 2.10 |
| Highest step | 50 ohm | 12.11 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 14.62 | - | 1.90 |

## Gain step into VSWR 2:1 at ss_hot

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.93 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.16 | 90 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 10.62 | 90 | 1.90 |
| Lowest step | 50 ohm | 12.02 | - | 2.10 |
| Highest step | 50 ohm | 12.09 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 13.00 | - | 1.90 |

## Gain step into VSWR 2:1 at ss_cold

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 12.04 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.20 | 120 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 10.68 | 90 | 1.90 |
| Lowest step | 50 ohm | 12.12 | - | 2.10 |
| Highest step | 50 ohm | 12.14 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 13.07 | - | 1.90 |

## Gain step into VSWR 2:1 at ff_cold

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.86 | 270 | 2.00 |
| Highest step | VSWR 2:1 | 12.31 | 90 | 2.10 |
| Lowest high-range gain | VSWR 2:1 | 14.05 | 90 | 1.90 |
| Lowest step | 50 ohm | 12.13 | - | 1.95 |
| Highest step | 50 ohm | 12.14 | - | 2.10 |
| Lowest high-range gain | 50 ohm | 16.28 | - | 1.90 |
