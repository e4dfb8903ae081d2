# Image rejection under mismatch

With no mismatch rx_tran reads 53.0 dB of image rejection at typ, but eight seeded mismatch samples of the whole front end (seeds 1 to 8, schematic, reltol 1e-3 as in the bench) read 30.3 dB in the worst sample. The project aims at 35 dB in the worst of eight.

## Splitting the error

We write the ratio of the Q and I baseband phasors as r = Q / (jI). A perfect pair has r = 1, the phase error is the angle of r and the gain error is its magnitude in dB. The image rejection is |1 + r| / |1 - r|, and the same formula with only the phase or only the gain part gives the two shares below. The LO quadrature error is the angle between the fundamentals of (lo_i_p - lo_i_n) and (lo_q_p - lo_q_n) at the quad gates, less 90 degrees, taken over the bench window (0.5 to 1.5 us).

| Sample | irr (dB) | Phase error (deg) | Gain error (dB) | Phase part alone (dB) | Gain part alone (dB) | LO quadrature error (deg) |
|---|---|---|---|---|---|---|
| none | 53.0 | -0.25 | -0.01 | 53.3 | 65.2 | 0.00 |
| 1 | 33.2 | 2.06 | 0.21 | 34.9 | 38.2 | -0.27 |
| 2 | 46.4 | 0.48 | 0.04 | 47.6 | 52.7 | 0.78 |
| 3 | 30.3 | -3.24 | -0.20 | 31.0 | 38.9 | -0.72 |
| 4 | 43.1 | 0.00 | -0.12 | 95.8 | 43.1 | 0.08 |
| 5 | 37.1 | 0.76 | 0.21 | 43.5 | 38.2 | -0.07 |
| 6 | 37.2 | -1.49 | -0.08 | 37.7 | 46.7 | -0.46 |
| 7 | 32.5 | -2.25 | -0.23 | 34.1 | 37.5 | -0.64 |
| 8 | 37.9 | -0.98 | -0.17 | 41.4 | 40.4 | -0.14 |

The phase part sets the figure in six of the eight samples (1.72 deg rms against 0.17 dB rms of gain error). The gain part alone never falls below 37.5 dB.

The LO quadrature error at the gates follows the baseband phase error only loosely (sample 1 reads -0.27 deg at the gates and 2.06 deg at baseband), so a part of the phase error is made inside the channel. Note that a limiter's threshold offset moves its rising and falling edges in opposite directions, which changes its duty cycle and leaves the fundamental's phase alone. A delay offset moves both edges together and shows up directly.

## Which blocks set each part

A copy of the sampled netlists was rerun with `mm_ok=0` on every kit device outside one block. The kit then draws a different sequence for the devices left on, so each run is a fresh sample of that block's mismatch alone rather than a share of the full sample.

| Mismatch only in | Phase error (deg) | Gain error (dB) | irr (dB) |
|---|---|---|---|
| four lo_limiters (seed 3) | -1.97 | -0.01 | 35.3 |
| four lo_limiters (seed 1) | -1.42 | -0.01 | 38.1 |
| both mixers (seed 3) | -2.29 | -0.26 | 32.1 |
| both notches and baseband stages (seed 3) | -0.25 | -0.21 | 38.2 |
| bias (seed 3) | -0.27 | -0.02 | 51.8 |
| rf_switch, lna, mode inverters (seed 3) | -0.25 | -0.01 | 53.1 |

About -0.25 deg of every row is the error with no mismatch at all. The phase part comes from the limiters and the mixers in similar measure, and the gain part from the mixers and the baseband path. Bias, LNA and switch play no part.

## The limiters

A short bench of the four limiters alone, each loading two 40u quad gates and 20 fF, driven as in rx_tran and measured over 61 LO cycles after 70 ns, gives the LO quadrature error of 12 seeded samples at typ in a few minutes. These figures are the rms over the 12 samples.

| Limiter | Quadrature error, rms (deg) | Worst of 12 (deg) | Supply current of four (mA) |
|---|---|---|---|
| first cut | 1.13 | 2.37 | 3.01 |
| first cut, no length or width mismatch (dl, dw set to zero) | 0.64 | 1.47 | |
| first cut, mismatch in the self-biased stage only | 0.22 | 0.41 | |
| first cut, mismatch in the first buffer only | 0.48 | 0.85 | |
| first cut, mismatch in the output stage only | 0.45 | 0.98 | |
| every device repeated per finger group, same sizes | 0.75 | 1.74 | 3.43 |
| buffers repeated per finger group, same sizes | 0.68 | 1.49 | 3.35 |
| devices repeated, both buffers 1.5 times wider (built) | 0.47 | 0.91 | 3.90 |

The kit draws the length offset (2 nm sigma, whatever the width) once for each instance, so a 0.13u buffer carries a 1.5% drive mismatch however many fingers it has. That offset moves both edges of a stage together and is the larger share. Repeating a device as several instances gives each its own draw, so the offsets average over the copies. The layout must then draw the copies as separate devices, which is what the schematic now describes. Widening the buffers lowers the threshold share.

The built limiter keeps the first stage at its old total size (four 2u/0.35u NMOS and four 6u/0.35u PMOS instances), and widens the first buffer to three 2u NMOS and six 1.75u PMOS instances and the output stage to three 6u NMOS and six 6u PMOS instances, all at 0.13u. The duty cycle at the quad gate is 49.0% at typ.

## Result

`signoff sim signoff/karif.toml rx_tran --corner typ --samples 8` with the built limiter, schematic. The draws differ from the first cut's, because the kit's sequence follows the instance list, so the samples are compared as sets and not one by one.

| Sample | irr (dB) | Phase error (deg) | Gain error (dB) | Phase part alone (dB) | Gain part alone (dB) |
|---|---|---|---|---|---|
| none | 54.7 | -0.04 | -0.03 | 68.5 | 54.9 |
| 1 | 41.2 | 0.16 | -0.15 | 57.3 | 41.3 |
| 2 | 50.7 | 0.03 | 0.05 | 71.5 | 50.7 |
| 3 | 53.8 | -0.17 | 0.02 | 56.6 | 57.0 |
| 4 | 36.8 | -0.71 | 0.23 | 44.1 | 37.7 |
| 5 | 48.5 | 0.12 | -0.06 | 59.9 | 48.8 |
| 6 | 33.9 | -1.85 | -0.21 | 35.8 | 38.2 |
| 7 | 46.6 | -0.51 | 0.02 | 47.0 | 57.8 |
| 8 | 33.8 | 0.88 | 0.33 | 42.3 | 34.4 |

The phase error falls from 1.72 to 0.79 deg rms and the worst sample rises from 30.3 to 33.8 dB, which still misses the 35 dB aim. The gain error is unchanged at 0.17 dB rms, and in sample 8 the gain part alone (0.33 dB, the I channel 0.7 dB below nominal) reads 34.4 dB. That part is made in the mixers and the baseband path, which the limiter cannot correct. With no mismatch the front end reads 30.1 dB of gain, 54.7 dB of image rejection and 15.4 mW against 14.3 mW before, because the four limiters now draw 3.9 mA instead of 3.0 mA.

At slow_hot two samples (`--corner slow_hot --samples 2`) read 35.4 and 36.4 dB (phase errors 1.19 and 1.66 deg, gain errors -0.23 and -0.07 dB), and the run with no mismatch reads 47.4 dB. The first cut read 26.0 dB in the worst of four samples there. No mismatch run was made at fast_cold. The duty cycle at the quad gate with no mismatch is 49.0% at typ, 50.2% at slow_cold and 48.3% at fast_cold (49.4, 50.4 and 48.7% before).

Both limiter rows were run on the schematic at every corner.

| Row | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| lo_startup (ns, at most 100) | 11.3 | 25.0 | 23.8 | 4.4 |
| lo_stability (deg, at least 45) | 82.7 | 79.1 | 78.2 | 85.4 |

The gain part needs a larger area in the channel's matched devices. The baseband loads (1u by 1.6u rppd), the degeneration resistor (1u by 0.45u) and the mixer's bias reference (8u/0.5u) are the smallest devices on the gain path of each channel, and they are the first candidates. None of these changes has been simulated yet.

The resized limiter is not in the design. Merged with the extracted channel, the repeated limiter devices made the operating point of the frozen whole-front-end decks fail Newton, gmin and source stepping at several corners (rx_s11, rx_psrr and rx_isolation at typ, vcm_loop at slow_cold, on the schematic channel too), and the measurements refuse the transient op that ngspice falls back to. The limiter therefore stays at its first-cut sizes. The `irr_mismatch` row reads 30.5 dB in the worst of its 8 samples at typ in CI (extracted channel), and `make irr_samples` reads 26.9 dB at slow_hot and 29.7 dB at fast_cold (doc/irr_samples.md), and the 35 dB aim stays open until the operating point converges with the resized limiter.
