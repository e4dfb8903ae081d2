# Gm pair at the edge of triode at slow_hot

The quad's gates swing to VDD, so the Gm pair's drains sit at VDD less the quad's Vgs, and a lower supply is taken from the Gm pair and its tail alone. At slow_hot (ss, 1.08 V, 85 C) the frozen operating point leaves the Gm pair 42 mV and its tail 53 mV above saturation, against 149 and 102 mV at typ (run `split_op`, schematic). With the LO running the quad's common source dips at every crossing, and the Gm pair's drain-source voltage has a median of 148 mV against a Vdsat of 146 mV and falls to 39 mV (run `split_swing`, extracted channel). The channel alone then reads -19.38 dBm of in-channel IIP3 referred to the pin at -40 dBm per tone, 2.2 dB below typ, with an IM3 slope of 2.86, and the whole front end reads -19.99 dBm. That meets the specification's -20 dBm only just and misses the project's aim of -18 dBm. The switch and LNA sit at least 11 dB higher and are not the cause (`doc/twotone.md`, "Where the products come from").

Attempts 1 to 4 changed the mixer and did not hold the other corners. Attempt 5, the LO crossing level below, is in the design and brings the whole front end to -18.50 dBm at slow_hot, still 0.5 dB short of the aim. Four attempts were made first, each on the channel alone (`twotone_channel`) at the -35 dBm level with the source settings that `make twotone-split` holds, the gate intercept referred to the pin by 6.05 dB at typ and 5.78 dB at slow_hot. Attempts 1 and 2 ran renamed copies of the extracted channel with devices scaled and the limiters as drawn. Attempts 3 and 4 ran changed cells (mixer schematic, channel layout and limiter buffers) that were drawn, extracted and passed the channel's DRC and LVS on a branch of the work. That change is not in the design, for the reasons below, so runs 3 and 4 cannot be repeated from these sources.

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

## Attempt 5: the LO crossing level

The dips come from the LO, not from the quad's size. Each limiter drives its quad gate rail to rail with equal edges, so the two gates of a pair cross near mid-supply (0.49 to 0.57 V over the corners, bench `lo_crossing`, run `lox_design`). At that instant each quad device carries half the current at a gate of about 0.55 V, and the common source falls towards ground. Raising the level at which the gates cross keeps the common source up without touching the channel.

We first held the low level of the limiter's output at an ideal 0.35 V (a copy of the limiter netlist with the output stage's NMOS source on a voltage source). On the channel alone at slow_hot and the -35 dBm level its intercept at the Gm input rose 2.6 dB against the same copy with the source at 0 V (runs `lolow_sh` and `lolow_sh0`), but at typ it cost 0.35 dB of channel gain (run `lolow_typ`), and a real rail at that level needs a sink device whose own threshold, with the body effect on the pull-down, leaves the output stage too weak to switch (a diode-connected NMOS rail held 0.56 V and stopped the output at 1.0 V at typ, scratch runs of the limiter alone).

The same crossing can be had from the edges alone. With the pull-down of the output stage narrower than the pull-up, the rising edge stays fast and the falling edge is slow, so the opposite phase rises before this one falls and the pair crosses high. We ran the channel alone with the pull-down at 6u and 4u (a copy of the limiter netlist with its width as a parameter, runs `m5_sh`, `m5_typ` and `m5_fc`, -35 dBm level, intercepts at the Gm input referred to the pin as above).

| Pull-down | slow_hot IIP3 | slow_hot channel gain | typ IIP3 | typ channel gain | fast_cold IIP3 at the Gm input |
|---|---|---|---|---|---|
| 12u (before) | -19.26 dBm | 11.92 dB | -17.38 dBm | 13.89 dB | -11.35 dBV (20u) |
| 6u | -18.31 dBm | 12.19 dB | -17.28 dBm | 13.82 dB | -11.33 dBV |
| 4u | -17.76 dBm | 12.15 dB | -17.24 dBm | 13.75 dB | -11.33 dBV |

At 4u the output no longer falls below 10% of VDD at slow_hot with 2.48 GHz and 0.25 V of LO (0.13 V against 0.108 V), which the start-up row requires in every cycle, so we took 5u first, which reaches 0.03 V there on the limiter alone with 95 fF of load. Weakening the first buffer instead, to delay the fall, left the output stuck near 0.35 V at slow_hot (scratch runs of the limiter alone) and was dropped.

With 5u the pair crossed at 0.76 to 0.88 V at every corner on the start-up bench's load (run `lox_m5`), and the whole front end (`make twotone`, runs `tt5_pair` and `tt5_single`, recorded in `doc/twotone.md`) read the intercepts below. Eight mismatch samples at typ read 28.5 dB worst image rejection against 28.6 dB before (run `irr5`). The extracted LO line is heavier than that bench, and on it the 5u stage no longer swung below 10% of VDD at slow_hot (`doc/failures/limiter-line-load.md`). The design therefore has 36u over 8u, which crosses at 0.78 to 0.88 V on the extracted line (run `lox_final`) and swings below 2% of VDD at start-up. Its whole-front-end figure at slow_hot is in the last column.

| Corner | Before, -40 and -35 dBm per tone | 24u over 5u, -40 and -35 dBm per tone | 36u over 8u (design), -40 and -35 dBm per tone |
|---|---|---|---|
| typ | -17.53 and -17.61 dBm | -17.48 and -17.52 dBm | not run |
| slow_hot | -19.99 and -19.51 dBm | -18.50 and -18.59 dBm | -18.23 and -18.33 dBm (run `tt6_sh`) |
| slow_cold | -18.34 and -18.60 dBm | -18.04 and -18.11 dBm | not run |
| fast_cold | -17.29 and -17.28 dBm | -17.47 and -17.53 dBm | not run |

The aim of -18 dBm at every corner is still missed, by 0.23 dB at slow_hot and, with the intermediate stage, by 0.04 dB at slow_cold, and fast_cold gave up 0.2 dB. With the design's stage the model in CI reads -18.43 dBm at slow_hot and -18.04 dBm at slow_cold (commit 7146fc9). The rest must come from the Gm pair's own headroom (a wider quad with the limiter buffers to drive it, or a tail at a lower Vdsat), which needs the drawn channel to change. That stays in `signoff/pending` with the figure above.
