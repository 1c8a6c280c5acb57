## Gain step into VSWR 2:1 at tt

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.79 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.18 | 90 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 13.00 | 90 | 1.90 |
| Lowest step | 50 ohm | 12.00 | - | 2.10 |
| Highest step | 50 ohm | 12.05 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 15.26 | - | 1.90 |

## Gain step into VSWR 2:1 at ss_hot

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.77 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.12 | 120 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 11.85 | 90 | 1.90 |
| Lowest step | 50 ohm | 11.92 | - | 2.10 |
| Highest step | 50 ohm | 12.03 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 14.12 | - | 1.90 |

## Gain step into VSWR 2:1 at ss_cold

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.91 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.18 | 120 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 11.92 | 90 | 1.90 |
| Lowest step | 50 ohm | 12.04 | - | 2.10 |
| Highest step | 50 ohm | 12.09 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 14.20 | - | 1.90 |

## Gain step into VSWR 2:1 at ff_cold

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.75 | 270 | 2.05 |
| Highest step | VSWR 2:1 | 12.27 | 60 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 14.23 | 90 | 1.90 |
| Lowest step | 50 ohm | 12.06 | - | 2.10 |
| Highest step | 50 ohm | 12.09 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 16.44 | - | 1.90 |
