# Single-tone compression of the whole front end

This record gives the input 1 dB compression point of the receive path on transistors. `benches/compression.sp` is rx_tran with the tone level as a parameter: the same pins fixture, receive mode with the inverter view of test_control, a 2.44 GHz LO and one tone 1 MHz above it that starts at 0.42 us, after the settle release at 0.4 us. The tone comes from a 50 ohm source whose available power is set by `tone_dbm`, and the window runs from 0.5 to 1.5 us at reltol 1e-3 as in rx_tran. Without `tone_dbm` the shared body still drives rx_tran's 6.325 mV peak EMF (-40 dBm), so rx_tran and rx_tran_control are unchanged.

The post script applies rx_tran's measurement and its checks (the gate common mode within 20 mV of VCM, and a gate differential dc of at most 5% of the gate tone). It prints the available level, the pin level into 50 ohm, and the conversion gain of I and of Q, which is the differential baseband tone over the pin voltage. `benches/compression_summary.py` reads the run folders, sorts the runs of each corner by level and takes the gain at the lowest level as the small-signal gain. The compression point is the available level at which the gain first falls 1 dB below it, interpolated linearly in dB between the two levels around it, and the worse of I and Q is reported. A run without figures, a folder whose name and figures disagree, fewer than three levels, or a sweep that never reaches 1 dB of compression stops the summary with an error.

## Results

The runs were made on 2026-12-23 on the circuit of commit a9c7f82. The channel is its Magic extraction with parallel fingers merged, and the switch, LNA, limiters, bias and test_control are schematics. The seven levels from -35 to -15 dBm are in `build/runs/compression` and the two runs at -40 dBm in `build/runs/compression_reference`, with one folder per corner and level (for example `typ_tone_dbm_-26.0`). Together they are the eight levels of `make compression`, run two at a time, each taking 7 to 8.5 minutes. The summary was run on both folders. Every run passed both checks, with the gate differential dc at most 0.56% of the gate tone even at -15 dBm.

At -40 dBm the runs read 30.24 dB at typ and 28.07 dB at slow_hot, the same as rx_tran's gain row. The pin reads 0.26 dB above the available level at typ and 0.16 dB above it at slow_hot, from the input match. I and Q agree within 0.001 dB at every level, so one compression column stands for both.

| Available (dBm) | typ pin (dBm) | typ gain I (dB) | typ gain Q (dB) | typ compression (dB) | typ output (V peak) | slow_hot pin (dBm) | slow_hot gain I (dB) | slow_hot gain Q (dB) | slow_hot compression (dB) | slow_hot output (V peak) |
|---|---|---|---|---|---|---|---|---|---|---|
| -40 | -39.74 | 30.235 | 30.236 | 0.00 | 0.106 | -39.84 | 28.072 | 28.072 | 0.00 | 0.082 |
| -35 | -34.74 | 30.125 | 30.125 | 0.11 | 0.186 | -34.84 | 27.884 | 27.884 | 0.19 | 0.142 |
| -30 | -29.74 | 29.768 | 29.768 | 0.47 | 0.317 | -29.84 | 27.346 | 27.346 | 0.73 | 0.237 |
| -28 | -27.74 | 29.456 | 29.455 | 0.78 | 0.385 | -27.83 | 26.936 | 26.936 | 1.14 | 0.285 |
| -26 | -25.73 | 28.951 | 28.951 | 1.28 | 0.458 | -25.83 | 26.350 | 26.350 | 1.72 | 0.336 |
| -24 | -23.73 | 28.160 | 28.160 | 2.08 | 0.526 | -23.82 | 25.529 | 25.529 | 2.54 | 0.385 |
| -20 | -19.72 | 25.526 | 25.526 | 4.71 | 0.617 | -19.80 | 23.065 | 23.064 | 5.01 | 0.461 |
| -15 | -14.65 | 20.953 | 20.953 | 9.28 | 0.654 | -14.70 | 18.910 | 18.909 | 9.16 | 0.514 |

The output column is the differential peak amplitude of the I tone at the baseband pins, and the compression is taken from the -40 dBm gain.

| Corner | Small-signal gain at -40 dBm | Input 1 dB compression, available | At the pin |
|---|---|---|---|
| typ (tt, 1.2 V, 27 C) | 30.24 dB | -27.1 dBm | -26.9 dBm |
| slow_hot (ss, 1.08 V, 85 C) | 28.07 dB | -28.7 dBm | -28.5 dBm |

The slow_hot corner compresses 1.5 dB earlier although its gain is 2.2 dB lower. The split below puts that difference ahead of the baseband gates, in the LNA and mixer running from 1.08 V. The estimate in Karif architecture (section "Low-gain mode and the RF core") of 0.5 dB of compression at -30 dBm and 1.6 dB at -25 dBm at typ agrees with the table within 0.1 dB, and puts the point near -28 dBm, 0.9 dB lower than measured. slow_cold and fast_cold were not run.

Note that the reference level matters here, because the gain is already 0.11 dB (typ) and 0.19 dB (slow_hot) down at -35 dBm. The summary on `build/runs/compression` alone takes -35 dBm as its reference and reads -26.7 dBm at typ and -27.8 dBm at slow_hot, 0.4 and 0.8 dB higher than the figures above.

## Where the gain is lost

The runs also save the differential tone at the baseband gates, behind the notch, so the compression can be split into the part ahead of the gates (LNA and mixer) and the part in the degenerated baseband pair. We read these from the same runs' tables. At -26 dBm the gain from the pin to the gates has fallen 0.87 dB from its value at -40 dBm at typ and 1.43 dB at slow_hot, while the baseband pair has lost 0.41 dB and 0.30 dB. Between -40 and -15 dBm the pair loses 1.8 dB at typ (0.39 V peak at its gates) and 1.3 dB at slow_hot, so most of the compression lies at RF and in the mixer. A gain step for strong signals must therefore act ahead of the LNA's input device, as Karif architecture proposes in the same section.
