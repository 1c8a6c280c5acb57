## Gain step over 100 mismatch samples at ss_hot

| Frequency (GHz) | Nominal (dB) | Mean (dB) | Sigma (dB) | Mean - 3 sigma (dB) | Mean + 3 sigma (dB) | Lowest (dB) | Highest (dB) |
|---|---|---|---|---|---|---|---|
| 1.90 | 12.0333 | 12.0279 | 0.0533 | 11.8681 | 12.1877 | 11.8696 | 12.1582 |
| 1.95 | 12.0080 | 12.0024 | 0.0548 | 11.8380 | 12.1668 | 11.8375 | 12.1374 |
| 2.00 | 11.9807 | 11.9749 | 0.0563 | 11.8060 | 12.1438 | 11.8041 | 12.1140 |
| 2.05 | 11.9475 | 11.9416 | 0.0575 | 11.7690 | 12.1142 | 11.7666 | 12.0841 |
| 2.10 | 11.9061 | 11.9002 | 0.0583 | 11.7253 | 12.0750 | 11.7231 | 12.0445 |

Closest to the 11.4 to 12.6 dB window: mean - 3 sigma at 2.10 GHz, 11.7253 dB (0.3253 dB inside). Both edges inside at every frequency: yes.
