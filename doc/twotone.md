# Two-tone linearity of the whole front end

The specification's in-channel IIP3 row comes from the model. This record checks the same figure on transistors, with the whole front end (channel from its extraction, the other blocks from their schematics) in `benches/twotone.sp`. Two tones 1.0 and 1.2 MHz above the 2.44 GHz LO enter the antenna pin through 50 ohm, so the third-order products fall at 0.8 and 1.4 MHz at baseband. Both tones start at 0.42 us, after the settle release at 0.4 us, because a tone present at the release is held on the coupling caps as a differential dc and unbalances the baseband stage. The window runs from 0.5 to 5.5 us, so every product sits on a 200 kHz bin and the phasors are exact.

`karif/intermod.py` takes the fundamentals and products from the I and Q outputs and the tone levels from the pin voltage into 50 ohm. The IIP3 is the input level plus half the ratio of fundamental to product in dB, and each figure below is the worse of I and Q and of the two products. The run is refused if the baseband gates hold a differential dc above 5% of the gate tone, or if the two pin tones differ by more than 5%.

## Results

`make twotone` was run on 2026-12-22 on the circuit of the README's results (channel from its extraction with fingers merged, Ld at 5.1 nH), three transients in parallel at reltol 1e-3. The input column is the pin level of each tone. The source was set to -40 and -35 dBm available, and the pin reads 0.26 dB above that because the input match is not perfect.

| Run | Input per tone | Fundamental | IM3 at 0.8 MHz | IM3 at 1.4 MHz | IIP3 |
|---|---|---|---|---|---|
| Two tones, -40 dBm | -39.74 dBm | -19.61 dBV | -63.98 dBV | -64.13 dBV | -17.55 dBm |
| Two tones, -35 dBm | -34.74 dBm | -14.94 dBV | -49.20 dBV | -49.23 dBV | -17.61 dBm |
| One tone, -35 dBm | -34.74 dBm | -14.61 dBV | -101.99 dBV | -107.36 dBV | |

The products rise 2.96 dB for each dB of input at 0.8 MHz and 2.98 dB at 1.4 MHz, and the IIP3 agrees within 0.06 dB between the two levels, so the products are third-order and not a floor. The one-tone run shows the floor of the simulation in the same bins 52.8 dB below the two-tone products at -35 dBm, so the reltol of 1e-3 costs nothing here. The four intercepts (I and Q, low and high product) lie within 0.1 dB of each other. The intercept clears the specification's -20 dBm by 2.4 dB at typ. Other corners were not run in that record. Earlier runs of the same deck at the other corners are quoted in "Karif architecture" (section "Where the design stands"): -19.99 and -19.51 dBm at slow_hot, about -18.3 dBm at slow_cold and about -17.3 dBm at fast_cold.

An earlier run on the schematic before the channel was drawn (estimated wire loads, Ld at 5.5 nH, 0.6 dB less gain to the Gm input) read -16.57 and -16.60 dBm at the two levels. The extraction with the retuned Ld gives 0.6 dB more gain ahead of the Gm pair, which costs the same in IIP3.

## Every corner

`make twotone` runs typ, slow_hot, slow_cold and fast_cold at -40 and -35 dBm per tone (eight transients), then one tone at -35 dBm at slow_hot, the worst corner, for the floor. `benches/twotone_summary.py` prints for each corner its intercept at both levels, the slope of each product and the spread, the floor below the products at slow_hot, and over all corners the worst intercept, the slope farthest from 3 and the worst corner's name. It fails unless every corner has both levels and exactly one one-tone run is found.

It was run twice on 2026-12-23, with the channel extracted and the other blocks from their schematics. The first run was on the circuit before the limiter change below (runs `twotone_pair` and `twotone_single` under `build/records`), the second after the limiter change below (runs `tt5_pair` and `tt5_single`, pairs four at a time). The second run, with an intermediate output stage of 24u over 5u in the limiter (see below), used the shared fixture as it stood before abstol went to 1 nA (`doc/failures/operating-point-triode-gates.md`), which moves the typ gain of rx_tran by 0.0002 dB. Each intercept is the worse of I and Q and of the two products, with the pin level of each tone.

| Corner | Input per tone | IIP3 before | IIP3 now | Input per tone | IIP3 before | IIP3 now | IM3 slope now, 0.8 / 1.4 MHz |
|---|---|---|---|---|---|---|---|
| typ | -39.74 dBm | -17.53 dBm | -17.48 dBm | -34.74 dBm | -17.61 dBm | -17.52 dBm | 2.95 / 2.95 |
| slow_hot | -39.84 dBm | -19.99 dBm | -18.50 dBm | -34.84 dBm | -19.51 dBm | -18.59 dBm | 2.95 / 2.96 |
| slow_cold | -39.94 dBm | -18.34 dBm | -18.04 dBm | -34.94 dBm | -18.60 dBm | -18.11 dBm | 2.96 / 2.96 |
| fast_cold | -39.55 dBm | -17.29 dBm | -17.47 dBm | -34.55 dBm | -17.28 dBm | -17.53 dBm | 2.96 / 2.96 |

Before the change the products at slow_hot rose only 2.71 dB for each dB and the intercept moved 0.48 dB between the levels, because the Gm pair slipped in and out of triode there and added terms above the third order (see below). The one tone at slow_hot left the product bins 56.5 dB below the two-tone products at -35 dBm. Now every corner rises 2.95 to 2.96 dB for each dB, and the two levels agree within 0.1 dB. The worst intercept is -18.50 dBm at slow_hot, 1.5 dB inside the specification's limit. slow_hot misses the project's -18 dBm aim by 0.5 dB and slow_cold by 0.04 dB, while typ and fast_cold meet it. The one tone at -35 dBm at slow_hot (run `tt5_single`) leaves -103.85 and -109.60 dBV in the product bins, 54.6 dB below the two-tone products, so the floor costs nothing.

## The LO crossing level

The limiter drove each quad gate rail to rail with equal rising and falling edges, so the two gates of a pair crossed near mid-supply and the quad's common source fell towards ground at every commutation (see "Operating points and swings" below). The output stage is now 36u of pull-up over 8u of pull-down. Its rising edge stays fast and its falling edge is slow, so the opposite phase is already high when a gate falls, and the higher of the two gates never drops below 0.78 V.

| Corner | Crossing, 24u over 12u, LO 0.25 / 0.4 V | Crossing, 36u over 8u, LO 0.25 / 0.4 V |
|---|---|---|
| typ | 0.55 / 0.57 V | 0.83 / 0.85 V |
| slow_hot | 0.51 / 0.54 V | 0.80 / 0.82 V |
| slow_cold | 0.49 / 0.52 V | 0.78 / 0.80 V |
| fast_cold | 0.52 / 0.55 V | 0.85 / 0.88 V |

These come from `benches/lo_crossing.sp` (`make lo-crossing`), two limiters at the LO's 90 and 270 degree phases driving the four quad devices of one mixer held at their frozen dc levels. The crossing is the lowest value of the higher gate over the last ten LO cycles (`karif/lodrive.py`). The old stage was run with 20 fF of wire on each line (run `lox_design`), the new one with the extracted LO line, 48.3 fF to ground and 5.2 fF between the phases (run `lox_final`). The output still swings from below 0 V to above VDD at every corner. The four-corner table above was run with an intermediate 24u over 5u stage, which crossed at 0.76 to 0.88 V on the lighter load but did not swing rail to rail on the extracted line at slow_hot (`doc/failures/limiter-line-load.md`). The design's own stage was run at slow_hot only (run `tt6_sh`, on the fixture with abstol at 1 nA): -18.23 dBm at -39.84 dBm per tone and -18.33 dBm at -34.84 dBm, with both products rising 2.96 dB for each dB. The full swing of the heavier stage gains 0.27 dB there over the intermediate one. typ, slow_cold and fast_cold were not rerun with it, and the model bench in CI (`doc/model.md`) reads -17.34, -18.04 and -17.06 dBm there against -18.43 dBm at slow_hot. The choice of sizes and the channel-alone runs behind it are in `doc/failures/gm-pair-headroom-slow-hot.md`, attempt 5.

## Where the products come from

We split the front end in two at the Gm gates and ran each half alone with the same two tones (LO + 1.0 and + 1.2 MHz, started at 0.42 us, window 0.5 to 5.5 us, reltol 1e-3), at typ and at slow_hot. The channel is its extraction in every run but the operating point, and the other blocks are schematics. The benches are listed in `benches/twotone_split.toml` and `make twotone-split` runs them all.

| Bench | Circuit | Read |
|---|---|---|
| `twotone_gate` | Whole front end, one -40 dBm tone at LO + 1 MHz, LO running, 1.5 us | RF tone at the LNA output and at the Gm input of each channel |
| `twotone_source`, `twotone_channel_input` | .ac at the LNA output of the whole front end, and at the C2 input of channel I alone, quads frozen in both states | Impedance behind channel I |
| `twotone_channel` | Channel I with its two limiters and the bias block (`channel_pins.spice`), two tones at its C2 input | IM3 at 0.8 and 1.4 MHz at baseband, tone at the Gm input |
| `twotone_frozen` | Whole front end with the quads frozen (`frontend_frozen.spice`), two tones at RF_IN, maximum step `max_step` (10 ps, the runs below 20 ps) | IM3 at 2.4408 and 2.4414 GHz at the LNA output and the Gm inputs |
| `twotone_op`, `twotone_swing` | Operating point (schematic, quads frozen), and the channel alone with the LO running (0.5 to 0.9 us) | Headroom of each device, inner node swings |
| `twotone_trial` | The channel bench on a renamed copy of the extracted channel with its quad scaled by `quad_scale` | As `twotone_channel` |

### Driving the channel alone

The channel must see the tone amplitude that the whole front end puts on its Gm gates, from a source that looks like the LNA output. The running transfer from pin power to Gm-input amplitude comes from `twotone_gate` (run `split_gate`). At typ a -39.74 dBm tone at the pin gives 20.7 mV peak (-33.69 dBV) at the Gm input, 6.05 dBV per dBm, and at slow_hot a -39.84 dBm tone gives -34.06 dBV, 5.78 dBV per dBm. That is 16.05 and 15.78 dB of voltage gain from the pin, so the RF path loses only 0.27 dB at slow_hot.

The source behind channel I is the LNA tank with channel Q across it. It was found by taking the admittance of channel I alone off the admittance at the LNA output (run `split_source`, mean of the two quad states at 2.441 GHz).

| Corner | At the LNA output | Channel I input | Source behind channel I |
|---|---|---|---|
| typ | 90.3 - j6.9 ohm | 77.5 - j208.0 ohm | 93.9 + j33.6 ohm (93.9 ohm and 2.19 nH in series) |
| slow_hot | 97.4 - j5.8 ohm | 76.9 - j213.5 ohm | 98.4 + j39.8 ohm (98.4 ohm and 2.60 nH in series) |

The channel bench drives its C2 input through that series resistance and inductance, with the EMF of each tone set so the Gm input lands within 0.2 dB of the whole front end's. Each channel run reads its own Gm-input tone, and its intercept at the gate is referred to the pin with the transfer above: IIP3 at the pin = IIP3 at the gate in dBV less 6.05 dB (typ) or 5.78 dB (slow_hot).

### Results

Every figure below is from the extracted channel. Intercepts are the worse of the two products. The whole-front-end figures are the earlier records quoted above.

| Corner | Pin level per tone | Channel alone | Switch and LNA at the Gm input, 20 ps step | Cascade | Whole front end |
|---|---|---|---|---|---|
| typ | -40 dBm | -17.18 dBm | -5.76 dBm | -17.49 dBm | -17.55 dBm |
| typ | -35 dBm | -17.38 dBm | -5.81 dBm | -17.67 dBm | -17.61 dBm |
| slow_hot | -40 dBm | -19.38 dBm | -5.68 dBm | -19.56 dBm | -19.99 dBm |
| slow_hot | -35 dBm | -19.26 dBm | -5.39 dBm | -19.44 dBm | -19.51 dBm |

The channel runs are `split_channel_typ_low` and `split_channel_typ_high` (EMF -31.7 and -26.7 dBV, Gm input -33.66 and -28.66 dBV, that is -39.71 and -34.71 dBm at the pin) and `split_channel_slow_hot` (EMF -32.5 and -27.5 dBV, Gm input -34.26 and -29.26 dBV, -40.04 and -35.04 dBm at the pin). The switch and LNA runs are `split_frozen_typ` and `split_frozen_slow_hot`, at -39.50 and -34.50 dBm at the pin at typ and -39.64 and -34.63 dBm at slow_hot. At the LNA output the switch and LNA read -5.61 and -5.61 dBm at typ and -5.79 and -5.47 dBm at slow_hot, so the Gm gates add no more than 0.15 dB at RF.

| Corner | Stage | IM3 slope, 0.8 MHz product | IM3 slope, 1.4 MHz product |
|---|---|---|---|
| typ | Channel | 3.03 | 3.00 |
| typ | Switch and LNA | 3.10 | 3.01 |
| slow_hot | Channel | 2.86 | 2.86 |
| slow_hot | Switch and LNA | 3.03 | 2.87 |

At 20 ps the switch and LNA are 11.4 dB (typ) and 13.7 dB (slow_hot) above the channel and cost it 0.3 and 0.2 dB (see the step check below). The channel sets the in-channel intercept at both corners. The cascade matches the whole front end within 0.07 dB at typ, and within 0.07 dB at slow_hot at -35 dBm. At slow_hot and -40 dBm the whole front end reads 0.43 dB below the cascade, part of the way to the -21.0 dBm that the two stages' products would give if they added in phase. The channel's products at slow_hot rise only 2.86 dB for each dB. That is not a floor: one tone at the -35 dBm level (run `split_channel_single`) leaves -107.99 dBV in the 0.8 MHz bin and -113.74 dBV in the 1.4 MHz bin, 59.1 dB below the two-tone products. The intercept there is set by terms above the third order, which the operating points below explain.

The 20 ps step does not hold. A run at 10 ps (run `split_frozen_step`, slow_hot, -40 dBm) reads the pin 0.20 dB lower (-39.84 dBm, as the whole front end's own 10 ps runs read it), the Gm-input fundamental at -33.63 dBV, and the products at -105.38 and -96.64 dBV, 9 dB apart, so the switch and LNA intercept falls from -5.68 to -8.33 dBm. Products 63 to 72 dB below their fundamentals are close to what a transient at reltol 1e-3 resolves, so the switch and LNA figures above are uncertain by about 3 dB and their slopes say little. With -8.33 dBm the cascade at slow_hot and -40 dBm is -19.71 dBm, 0.28 dB above the whole front end. Either way the switch and LNA stay at least 11 dB above the channel, so the diagnosis below does not depend on them.

### Operating points and swings

The operating point of channel I in the whole front end with the quads frozen (run `split_op`, schematic, state 1) shows where the 120 mV of lower supply goes at slow_hot. Margins are Vds less Vdsat.

| Node or device | typ | slow_hot |
|---|---|---|
| Quad common source (Gm drain) | 526 mV | 400 mV |
| Gm source (tail drain) | 242 mV | 212 mV |
| Mixer output | 802 mV | 681 mV |
| Baseband output | 893 mV | 781 mV |
| Gm pair margin | 149 mV | 42 mV |
| Gm tail margin | 102 mV | 53 mV |
| Quad margin | 79 mV | 81 mV |
| Baseband pair margin | 330 mV | 204 mV |
| LNA input and cascode margins | 519 and 370 mV | 393 and 366 mV |
| Gm pair current, gm | 830 uA, 15.8 mS | 754 uA, 14.0 mS |

The quad's gates swing to VDD, so its common source sits at VDD less the quad's Vgs (674 mV at typ, 680 mV at slow_hot), and the whole supply step lands on the Gm pair and its tail. The quad's own margin is its Vgs less the load's drop and does not move. With the LO running (run `split_swing`, the channel alone at the -35 dBm level of slow_hot, 0.5 to 0.9 us) the common source dips at every LO crossing.

| Swing with the LO running | typ | slow_hot |
|---|---|---|
| Gm pair Vds, median over time | 251 mV | 148 mV |
| Gm pair Vds, exceeded 95% of the time | 150 mV | 55 mV |
| Gm pair Vds, lowest | 121 mV | 39 mV |
| Tail Vds, lowest | 196 mV | 168 mV |
| Mixer output, lowest | 692 mV | 562 mV |
| Baseband output, lowest and highest | 731 and 1058 mV | 651 and 915 mV |
| Baseband output, peak differential | 324 mV | 263 mV |

The Gm pair's Vdsat is 146 mV at slow_hot (136 mV at typ), so at slow_hot the pair spends about half of each LO period at or below saturation and drops deep into triode at the crossings, while at typ it stays in saturation for 95% of the time. In triode the drain current depends on the quad's common source, which carries the RF tones and the LO, so the Gm pair's own distortion grows and is commutated to baseband with the signal. The products at slow_hot follow a slope under 3 for the same reason, since a device that slips in and out of triode adds fifth-order terms. The baseband stage is not the limit at 1.08 V: its lowest output of 651 mV at the -35 dBm level leaves its pair about 70 mV above saturation (source at 415 mV, Vdsat 162 mV). Note that typ ran with the slow_hot source settings, which put its Gm input about 0.8 dB below its own -35 dBm level.

At typ the channel alone reads -17.18 dBm against -16.65 dBm on the model (`doc/model.md`), whose Gm and baseband terms come from frozen block runs and share the products about equally. The 0.5 dB between them is the running quad and the Gm pair's drain swing, which the frozen fit does not see. The LNA accounts for the other 0.3 dB down to the whole front end.

### Cure

The Gm pair needs more drain voltage at slow_hot, and the only node that can give it without a new supply is the quad's common source. A wider quad runs at a lower overdrive, so its common source rises by the overdrive it saves, while the quad's own margin (its Vgs less the load's drop, less its Vdsat) stays about where it is. We checked a quad of twice the width (80 um, 32 fingers in each device) on `twotone_trial`, a copy of the extracted channel renamed `channel_trial` with the four quad devices and their junctions scaled, in the channel bench at slow_hot at the -35 dBm level (run `split_trial_slow_hot`). The committed cells were not changed.

| Channel alone, slow_hot, -35 dBm level | 40 um quad (drawn) | 80 um quad (trial) |
|---|---|---|
| Gm input | -29.26 dBV | -29.19 dBV |
| Fundamental at baseband | -17.34 dBV | -16.78 dBV |
| IM3 at 0.8 MHz | -48.91 dBV | -49.55 dBV |
| IIP3 at the Gm input | -13.48 dBV | -12.81 dBV |
| IIP3 referred to the pin | -19.26 dBm | -18.59 dBm |

The wider quad gains 0.67 dB of intercept and 0.49 dB of channel gain at once, so it removes distortion rather than trading gain for linearity. With the switch and LNA at -5.39 dBm, the cascade at slow_hot moves from -19.44 to about -18.8 dBm at -35 dBm per tone. That is not yet the -18 dBm aim. At typ the same trial (run `split_trial_typ`, -35 dBm level) reads -17.69 dBm at the pin against -17.38 dBm for the drawn quad, with 0.18 dB more channel gain and products 0.95 dB higher, so the wider quad costs typ 0.31 dB while it gives slow_hot 0.67 dB, and the two corners close from 1.9 to 0.9 dB apart on the channel alone. The trial kept the limiters as drawn, so each limiter drove about 170 fF instead of 95 fF and its edges were slower than they would be in the design. In the design the limiter's output stage and first buffer must double with the quad (24u/48u and 8u/14u), as when the quad last grew (`doc/failures/limiter-quad-load.md`). At 2.44 GHz and 1.2 V the extra switched capacitance of the four LO lines costs about 1 mW, and the wider buffers about as much again, which keeps the power near 16.5 mW at typ against the 18 mW limit (an estimate, not a run).

The rest of the way to -18 dBm must come from the Gm pair's source. Its tail keeps only 53 mV at slow_hot, so the Gm bias cannot come down until the tail runs at a lower Vdsat. A tail of twice the width (640 um at 0.5 um) with the replica's gate bias 30 to 40 mV lower would hand that voltage to the Gm pair. That change was not simulated. Faster LO edges at slow_hot would also shorten the dips at each crossing (`doc/failures/gain-spread.md`).

### Not run

The split was run at typ and slow_hot only. Its runs were made one bench at a time with the settings that `make twotone-split` holds (except the frozen runs' 20 ps step, where the target now takes 10 ps), into run folders named in the tables above (the target itself gathers them into fewer folders), and the summary was run over those folders. The source impedance comes from .ac runs with the quads frozen. The trial quad was run at the -35 dBm level only, with the limiters as drawn, and not in the whole front end, so the typ loss may partly be the limiters' slower edges. The switch and LNA were run at 10 ps at one corner and level only, and not at reltol 1e-4. The tail change was not simulated. The split was not rerun after the limiter change.
