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

`make crossings` was run once on the circuit as it stood before the channel was drawn, every figure from the schematic with estimated wire loads, Ld at 5.5 nH and no mismatch. It has not been rerun on the extracted channel. At the four sign-off corners the extraction with Ld at 5.1 nH lowered the noise figure by 0.25 to 0.34 dB and raised the gain by 0.1 to 0.54 dB against that schematic (signoff runs of both, schematic under the planted-fault check and extraction in CI), so the margins below should hold, but that is an inference, not a run. The notch and image rejection rows normally run with samples, which are left out here. The headroom figure is the least Vds minus Vdsat of the biased devices with the quad frozen, in either LO state.

| Figure | Limit | slow_cold | fast_low_hot | slow_bcs_cold | slow_bcs_hot | fast_wcs_cold | fast_wcs_hot |
|---|---|---|---|---|---|---|---|
| S11, worst in band (dB) | at most -10 | -24.9 | -22.4 | -26.9 | -21.1 | -19.0 | -20.3 |
| Noise figure, estimate (dB) | at most 7 | 5.26 | 5.71 | 5.68 | 6.44 | 3.76 | 4.47 |
| Conversion gain (dB) | at least 24 | 29.37 | 26.59 | 27.26 | 26.19 | 32.90 | 29.19 |
| Image rejection (dB) | at least 25 | 113.2 | 92.0 | 90.1 | 93.3 | 91.1 | 87.7 |
| Power (mW) | at most 18, at typ | 9.93 | 14.28 | 10.54 | 12.17 | 17.22 | 19.49 |
| Notch corner (kHz) | 2 to 11 | 4.67 | 4.76 | 5.68 | 4.62 | 4.75 | 3.92 |
| Notch resistance (Mohm) | | 2.00 | 2.39 | 2.00 | 2.46 | 1.97 | 2.39 |
| Replica source-gate voltage (mV) | | 607 | 469 | 607 | 590 | 491 | 469 |
| LO limiter start-up (ns) | at most 100 | 19.8 | 5.6 | 10.9 | 11.7 | 9.3 | 11.3 |
| LO self-bias loop margin (deg) | at least 45 | 81.1 | 85.3 | 78.9 | 79.9 | 88.1 | 88.1 |
| VCM loop margin (deg) | at least 45 | 84.5 | 79.9 | 79.7 | 84.0 | 74.5 | 78.6 |
| Bias start-up (ns) | at most 2000 | 1398 | 859 | 1001 | 966 | 1218 | 1159 |
| Quad headroom (mV) | above 0 | 236 | -61 | 265 | 115 | 21 | -140 |
| Least headroom of any device (mV) | above 0 | 52.8 | -61.1 | 35.8 | 32.5 | 21.4 | -140.0 |

Every row of the specification that these benches carry holds at every crossing. The gain stretch row (30 dB) is missed at five of the six, as at the sign-off corners.

## Failures

The quad leaves saturation at both hot fast crossings, by 61 mV at fast_low_hot and by 140 mV at fast_wcs_hot. That is the open failure in `doc/failures/quad-headroom-hot.md`, not mended yet. The gain, noise and image rejection still hold there, with the lowest gain of the hot fast pair (26.6 dB) at fast_low_hot. At fast_wcs_cold the quad keeps only 21 mV.

The supply power reaches 19.5 mW at fast_wcs_hot. The specification sets the 18 mW limit at the typical corner alone, where it is 14.3 mW, so no row is missed, but signoff judges the power row at every corner it is given and the run exits non-zero for it. It is highest where the supply is 1.32 V and the devices are fast and hot.
