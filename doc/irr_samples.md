# Image rejection under mismatch at slow_hot and fast_cold

The `irr_mismatch` row runs rx_tran with 8 seeded mismatch samples at typ in CI. `make irr_samples` runs the same 8 seeds once at slow_hot and fast_cold, outside CI because the 16 transients take about 130 CPU-minutes. The run below was made on 2026-12-22 on the circuit of the README's results: the channel from its extraction with fingers merged, the other blocks from their schematics, the limiters at their first-cut sizes. Each line gives the image rejection and its phase and gain parts from the I and Q phasors.

| Sample | slow_hot irr (dB) | phase (deg) | gain (dB) | fast_cold irr (dB) | phase (deg) | gain (dB) |
|---|---|---|---|---|---|---|
| 1 | 34.71 | -2.07 | +0.06 | 37.13 | -0.84 | -0.21 |
| 2 | 34.49 | -1.93 | +0.15 | 39.90 | -0.72 | -0.14 |
| 3 | 30.17 | +3.42 | -0.14 | 29.66 | +1.00 | +0.55 |
| 4 | 40.86 | -0.12 | -0.16 | 39.63 | -0.18 | -0.18 |
| 5 | 31.73 | +2.92 | -0.08 | 34.98 | +0.63 | +0.30 |
| 6 | 34.14 | +0.32 | +0.34 | 34.45 | +0.57 | +0.32 |
| 7 | 26.94 | -4.95 | +0.22 | 30.87 | -2.25 | -0.36 |
| 8 | 34.49 | +0.71 | +0.31 | 35.42 | +1.64 | +0.16 |

With no mismatch the same run reads 101.9 dB at slow_hot and 91.1 dB at fast_cold. The worst sample is 26.9 dB at slow_hot (sample 7), 1.9 dB above the 25 dB of the function rows, and 29.7 dB at fast_cold. At typ the CI row reads 30.5 dB worst. At slow_hot the phase part dominates, as the slower limiter edges turn the same threshold mismatch into more delay. At fast_cold the gain part (up to 0.55 dB) sets the worst sample. The 35 dB aim is met at neither corner, which `doc/failures/quadrature-mismatch.md` records.
