## Gain step into VSWR 2:1 at tt

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.76 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.18 | 90 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 12.92 | 90 | 1.90 |
| Lowest step | 50 ohm | 11.98 | - | 2.10 |
| Highest step | 50 ohm | 12.05 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 15.18 | - | 1.90 |

## Gain step into VSWR 2:1 at ss_hot

The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. The band is 1.90 to 2.10 GHz.

| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |
|---|---|---|---|---|
| Lowest step | VSWR 2:1 | 11.75 | 300 | 2.10 |
| Highest step | VSWR 2:1 | 12.12 | 120 | 1.90 |
| Lowest high-range gain | VSWR 2:1 | 11.82 | 90 | 1.90 |
| Lowest step | 50 ohm | 11.91 | - | 2.10 |
| Highest step | 50 ohm | 12.03 | - | 1.90 |
| Lowest high-range gain | 50 ohm | 14.09 | - | 1.90 |
