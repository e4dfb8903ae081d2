# Gm pair at the edge of triode at slow_hot

The quad's gates swing to VDD, so the Gm pair's drains sit at VDD less the quad's Vgs, and a lower supply is taken from the Gm pair and its tail alone. At slow_hot (ss, 1.08 V, 85 C) the frozen operating point leaves the Gm pair 42 mV and its tail 53 mV above saturation, against 149 and 102 mV at typ (run `split_op`, schematic). With the LO running the quad's common source dips at every crossing, and the Gm pair's drain-source voltage has a median of 148 mV against a Vdsat of 146 mV and falls to 39 mV (run `split_swing`, extracted channel). The channel alone then reads -19.38 dBm of in-channel IIP3 referred to the pin at -40 dBm per tone, 2.2 dB below typ, with an IM3 slope of 2.86, and the whole front end reads -19.99 dBm. That meets the specification's -20 dBm only just and misses the project's aim of -18 dBm. The switch and LNA sit at least 11 dB higher and are not the cause (`doc/twotone.md`, "Where the products come from").

Not mended yet. Four attempts were made, each on the channel alone (`twotone_channel`) at the -35 dBm level with the source settings that `make twotone-split` holds, the gate intercept referred to the pin by 6.05 dB at typ and 5.78 dB at slow_hot. Attempts 1 and 2 ran renamed copies of the extracted channel with devices scaled and the limiters as drawn. Attempts 3 and 4 ran changed cells (mixer schematic, channel layout and limiter buffers) that were drawn, extracted and passed the channel's DRC and LVS on a branch of the work. That change is not in the design, for the reasons below, so runs 3 and 4 cannot be repeated from these sources.

| Attempt | Quad | Tail and Gm bias | slow_hot IIP3 | typ IIP3 | Runs |
|---|---|---|---|---|---|
| 0 (design) | 40u | 320u on IB, RREP 3.2 kohm | -19.26 dBm | -17.38 dBm | `split_channel_slow_hot`, `split_channel_typ_high` |
| 1 | 80u | as drawn | -18.59 dBm | -17.69 dBm | `split_trial_slow_hot`, `split_trial_typ` |
| 2 | 80u | 640u on a 16u diode of its own, RREP 2.7 kohm | -18.33 dBm | -18.32 dBm | `trial1_slow_hot`, `trial1_typ` |
| 3 | 80u, limiter buffers doubled | as attempt 2 | -17.98 dBm | -18.27 dBm | `quad_channel_slow_hot`, `quad_channel_typ` |
| 4 | 80u, limiter buffers doubled | 640u on a 20u diode, RREP 2.7 kohm | -17.63 dBm | -17.97 dBm | `quad_channel_slow_hot2`, `quad_channel_typ2` |

Attempts 2 and 3 ran the Gm pair 23% above its design current, because the mirror chain that feeds the new tail diode runs each output at a higher Vds than its diode (1024 against 830 uA at typ, run `quad_op`, schematic). At 20u the pair carries 837 uA at typ and 691 uA at slow_hot (run `quad_op2`). With the quads frozen, attempt 4 gives the Gm pair 140 mV of margin at slow_hot against 42 mV, and the tail 48 mV against 53 mV.

Attempt 4 brings slow_hot 1.63 dB closer to the aim, so the whole front end there should clear -18 dBm once the switch and LNA take their 0.2 dB (an estimate, the whole front end was not run). It was not taken into the design, because it moves the trouble elsewhere:
- typ falls 0.6 dB, to -17.97 dBm on the channel alone, where in-channel linearity is set late in the chain,
- the quad's own margin goes (7 mV into triode at fast_cold and 221 mV at fast_wcs_hot against 140 mV, headroom bench, run `quad_headroom2`, schematic),
- the extracted channel's frozen gain rises 0.84 dB at fast_cold (20.65 against 19.81 dB) and stays at slow_hot (18.64 against 18.67 dB), so the spread between corners grows,
- the four limiters draw about 2.2 mA more at typ, and rx_tran and the whole-front-end two-tone were not run on it.

The next attempt is a quad between 60u and 80u with a smaller step of RREP, judged at typ, slow_hot and fast_cold together.
