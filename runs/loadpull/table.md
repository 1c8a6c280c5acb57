## Gain step into VSWR 2:1 at tt

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.72 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.14 | 90 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 12.46 | 90 | 1.90 |
| Lowest step | 50 ohm | 11.92 | - | 2.10 |
| Highest step | 50 ohm | 12.01 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 14.70 | - | 1.90 |

## Gain step into VSWR 2:1 at ss_hot

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.74 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.08 | 120 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 11.17 | 90 | 1.90 |
| Lowest step | 50 ohm | 11.87 | - | 2.10 |
| Highest step | 50 ohm | 11.99 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 13.43 | - | 1.90 |

## Gain step into VSWR 2:1 at ss_cold

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.87 | 330 | 2.10 |
| Highest step | VSWR 2:1 | 12.14 | 120 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 11.30 | 90 | 1.90 |
| Lowest step | 50 ohm | 11.98 | - | 2.10 |
| Highest step | 50 ohm | 12.05 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 13.57 | - | 1.90 |

## Gain step into VSWR 2:1 at ff_cold

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.64 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.24 | 60 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 13.88 | 90 | 1.90 |
| Lowest step | 50 ohm | 11.96 | - | 2.10 |
| Highest step | 50 ohm | 12.06 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 16.06 | - | 1.90 |
