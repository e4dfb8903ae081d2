# Crossings of the specification's ranges

The four sign-off corners pair slow devices with low supply and slow passives, and fast devices with high supply, cold, and fast passives. The specification's ranges (1.08 to 1.32 V, -20 to 85 C) also allow the crossings below, where a block can stop working although every corner passes. `make crossings` runs each block's shortest bench there (rx_s11 for the switch and LNA, lo_startup and lo_loop for the limiter, notch for the channel, vcm_loop and bias_startup for the bias), with rx_nf, rx_tran and the headroom bench. The configuration is `benches/crossings.toml`, which includes `signoff/karif.toml` and adds the corners.

| Crossing | Devices | Supply | Temperature | Resistors and caps |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -20 C | wcs (a sign-off corner) |
| fast_low_hot | ff | 1.08 V | 85 C | bcs |
| slow_bcs_cold | ss | 1.08 V | -20 C | bcs |
| slow_bcs_hot | ss | 1.08 V | 85 C | bcs |
| fast_wcs_cold | ff | 1.32 V | -20 C | wcs |
| fast_wcs_hot | ff | 1.32 V | 85 C | wcs |

## Results

`make crossings` was run on 2026-12-23 on the circuit of the README's results, with the channel from its extraction (fingers merged, every wiring capacitance kept), the other blocks from their schematics, Ld at 5.1 nH and no mismatch (runs `crossings` and `crossings_headroom` under `build/records`). The first run of rx_s11 at slow_cold and slow_bcs_cold lost its operating point, because it ran while the shared fixture held a trial step size of gmin (`doc/failures/operating-point-triode-gates.md`). Both were run again with the final fixture (run `crossings_s11`), and the table gives those figures. The notch and image rejection rows normally run with samples, which are left out here. The headroom figure is the least Vds minus Vdsat of the biased devices with the quad frozen, in either LO state, on the schematic channel, because it reads device parameters.

| Figure | Limit | slow_cold | fast_low_hot | slow_bcs_cold | slow_bcs_hot | fast_wcs_cold | fast_wcs_hot |
|---|---|---|---|---|---|---|---|
| S11, worst in band (dB) | at most -10 | -24.1 | -22.3 | -26.3 | -21.6 | -18.6 | -20.4 |
| Noise figure, estimate (dB) | at most 7 | 4.93 | 5.40 | 5.36 | 6.14 | 3.51 | 4.24 |
| Conversion gain (dB) | at least 24 | 29.89 | 26.47 | 27.70 | 26.17 | 33.06 | 28.94 |
| Image rejection (dB) | at least 25 | 94.9 | 97.7 | 88.2 | 91.7 | 80.5 | 86.1 |
| Power (mW) | at most 18, at typ | 10.12 | 14.45 | 10.72 | 12.36 | 17.48 | 19.74 |
| Notch corner (kHz) | 2 to 11 | 4.62 | 4.70 | 5.60 | 4.56 | 4.70 | 3.88 |
| LO limiter start-up (ns) | at most 100 | 19.8 | 5.6 | 10.9 | 11.7 | 9.3 | 11.3 |
| LO self-bias loop margin (deg) | at least 45 | 81.1 | 85.3 | 78.9 | 79.9 | 88.1 | 88.1 |
| VCM loop margin (deg) | at least 45 | 84.7 | 80.0 | 79.9 | 84.1 | 74.6 | 78.7 |
| Bias start-up (ns) | at most 2000 | 1398 | 859 | 1001 | 966 | 1219 | 1159 |
| Quad headroom (mV) | above 0 | 236 | -61 | 265 | 115 | 21 | -140 |
| Least headroom of any device (mV) | above 0 | 52.8 | -61.1 | 35.8 | 32.5 | 21.4 | -140.0 |

Every row of the specification that these benches carry holds at every crossing. The noise figure is worst at slow_bcs_hot, 6.14 dB, which leaves 0.86 dB to the 7 dB limit, less than the 1 dB that the sign-off corners keep (5.72 dB at slow_hot). The gain stretch row (30 dB) is missed at five of the six, as at the sign-off corners, and the lowest gain is 26.2 dB at slow_bcs_hot.

## Failures

The quad leaves saturation at both hot fast crossings, by 61 mV at fast_low_hot and by 140 mV at fast_wcs_hot. That is the open failure in `doc/failures/quad-headroom-hot.md`, not mended yet. The gain, noise and image rejection still hold there. At fast_wcs_cold the quad keeps only 21 mV.

The supply power reaches 19.7 mW at fast_wcs_hot. The specification sets the 18 mW limit at the typical corner alone, where it is 14.6 mW, so no row is missed, but signoff judges the power row at every corner it is given and the run exits non-zero for it. It is highest where the supply is 1.32 V and the devices are fast and hot.

An earlier run on the schematic channel before it was drawn (estimated wire loads, Ld at 5.5 nH) read the noise figure 0.23 to 0.33 dB higher, and the gain from 0.52 dB lower to 0.25 dB higher, at the same crossings.
