# Behavioural model of the front end

`model/karif_rx.va` is a continuous-time Verilog-A model of both channels, compiled by OpenVAF and run in ngspice through OSDI. It presents 50 ohm at RF_IN and at each LO pin, takes the RF pin voltage through a cubic that stands for the LNA, the Gm stage and the quad, and mixes it by a smooth sign of each LO pair. Each channel then has its first-order pole, the notch high-pass, a baseband stage with its own cubic, and a supply-coupling term. The pole and notch states are internal nodes built from `ddt`, so nothing in the model depends on events, which OpenVAF would compile and then get wrong.

## Equations

For channel I (channel Q is the same with its own parameters and LO_QP, LO_QN):

```
x(t)    = V(RF_IN) + rf_third_order_i * V(RF_IN)^3
m(t)    = rf_gain_i * conversion_i * mixer_gain_i * x * tanh(lo_sharpness * V(LO_IP, LO_IN))
p + dp/dt / (2 pi pole_hz_i)   = m            (channel pole)
n + dn/dt / (2 pi notch_hz_i)  = p            (low-pass copy for the notch)
u       = p - n                              (baseband gate)
out_i   = baseband_gain_i * (u + gate_third_order_i * u^3) + supply_gain_i * (V(VDD) - vdd_nominal)
V(BB_IP) = output_common_mode + out_i / 2,  V(BB_IN) = output_common_mode - out_i / 2
```

The tanh of 50 V^-1 times the 0.4 V LO difference at the pins gives a fundamental within 0.01 dB of the 2/pi of a hard switch, so the model's conversion gain at 1 MHz is 2/pi times the product of the gains and the notch and pole responses. The model decks need a time step of 5 ps to resolve the commutation edges. At 20 ps the gain reads 0.06 dB high.

A negative pin cubic turns over at a pin amplitude of 1/sqrt(3 |rf_third_order|), about 27 mV at typ and 19 mV at slow_hot, so the model holds only for tones well below -25 dBm. The pin cubic also makes products near three times the carrier. They reach baseband through the third LO harmonic at 3.0 to 3.6 MHz, clear of the tone and product bins.

## Parameters and how each is fitted

Every parameter comes from block runs at the corner being judged, simulated by the `model` bench through the corner header and the cells of that corner (the channel from its extraction). The running quantities come from one transient of the whole front end, `model_running.sp`, with both quads switching and the LNA loaded by both running channels, so channel I and Q get their own values. The frozen quantities come from channel I alone, since both channels are one drawn cell.

| Parameter | Quantity | Block run and method |
|---|---|---|
| `rf_gain` | Pin to Gm input (gp - gn) with the quads running, V/V | `model_running.sp`, small window, tone at LO + 5 MHz, compression taken out. Carried to 2.441 GHz by the frozen .ac of `model_rf.sp` (2.441 to 2.465 GHz) |
| `conversion` | Running over 2/pi of frozen gain, at low offset | `model_running.sp`, small window, Gm input to output at 5 and 25 MHz over the frozen gain of `model_channel_ac.sp` at the same offsets, then carried to low offset (see below) |
| `mixer_gain` | Frozen gain from Gm input to the baseband gate, mid-band | Mid-band gain of the `model_channel_ac.sp` sweep over `baseband_gain` |
| `baseband_gain` | Gate to differential output at 1 MHz | `model_channel_ac.sp`, mean of both frozen states |
| `pole_hz`, `notch_hz` | Corners of the frozen channel | -3 dB points either side of the peak of the Gm input to output sweep, 100 Hz to 100 MHz, mean magnitude of both states |
| `rf_third_order` | Cubic at the pin of the LNA, Gm stage and quad, 1/V^2 | `model_running.sp`: the LNA's from the product at 2.425 GHz at the Gm input, the Gm stage and quad's from the compression of the 5 MHz tone from Gm input to gate, referred to the pin |
| `gate_third_order` | Cubic of the baseband stage at the gate, 1/V^2 | `model_running.sp`: compression of the 5 MHz tone from gate to output |
| `supply_gain` | Differential output over VDD ripple at 1 MHz | `model_rf.sp`, .ac on VDD with the quads frozen, the larger of the two states, signed by its real part |

### The running transient

`model_running.sp` drives the antenna pin through 50 ohm with two tones, 5 and 25 MHz above a 2.44 GHz LO, started at 0.21 us just after the settle release at 0.2 us. Both are at -45 dBm for the small window (0.25 to 0.45 us). At 0.45 us a second source in series raises the 5 MHz tone to -35 dBm in phase, and the large window runs from 0.5 to 0.7 us. Each window of 200 ns holds whole cycles of the LO, both tones, both offsets and the product at 2.425 GHz. The fit reads the tones at the pin, the Gm input, the baseband gate and the output of each channel, and refuses the run if a gate pair strays from VCM.

### Third order from compression

A stage y = g (x + c x^3) driven by tones of amplitude A_k passes tone k with gain g (1 + 3/4 c D_k), where D_k = A_k^2 + 2 times the sum of the other tones' A_j^2. The same stage gives two equal tones of amplitude A a product at 2 f1 - f2 of 3/4 c A^3 over a fundamental of A. So the compression of one tone between two drives gives c, and c gives the intercept, sqrt(4 / (3 |c|)) at the stage input. The fit takes c complex from the tone's gain in both windows (`compression_cubic`), and the model keeps its magnitude with the sign of its real part.

The Gm stage and quad (Gm input to gate) and the baseband stage (gate to output) are fitted this way. The LNA is not. The large tone lifts the mean voltage of the LNA gate, which sits between the switch's series DC cap and the input device and reaches its bias only through the LNA's bias resistor. At typ a -30 dBm tone lifts it by about 12 mV (run `running_long_typ`). The shift relaxes with a time constant of about 0.43 us and meanwhile raises the LNA's gain, by 0.40 dB in the large window at -30 dBm (run `run_typ1`) and 0.19 dB at -35 dBm (run `run_typ2`). The small 25 MHz tone gains as much as the large one (0.45 against 0.40 dB in `run_typ1`), where a cubic would give it twice as much, so this is a bias shift and not a third-order term. The LNA's cubic is instead read from its product at 2.425 GHz (2 f1 - f2, tones 20 MHz apart) at the Gm input, c = 4/3 P / (g A1^2 conj(A2)) (`intermodulation_cubic`).

The two cubics ahead of the pole are folded into one at the pin, c_rf + c_mixer |g_rf|^2, summed as complex numbers. At typ the LNA's is +105 1/V^2 at 29 degrees (it expands), and the Gm stage and quad's is -14.0 1/V^2 at the Gm input, about -560 at the pin, so the Gm stage and quad set most of the products and the LNA takes back about a sixth.

Placing the Gm stage and quad's cubic ahead of the pole assumes that its cause sits there. Any share that comes from the quad's output swing acts after the pole, where the 5 MHz tone is 0.4 dB below a 1 MHz tone, so that share is read 0.4 dB low.

### Conversion factor

The conversion factor rises with the offset, because the running channel has its pole above the frozen one (15.9 against 14.5 MHz at typ). With k0 the factor at low offset and fr the running pole, the ratio at offset f is k0 sqrt(1 + (f/fp)^2) / sqrt(1 + (f/fr)^2), and the two offsets give both. The 5 MHz factor comes from the small-signal gains of the compression fit. The 25 MHz factor is read in the small window with the compression of both stages at that window's drive taken out.

### Check of the cubic relation on the model

The bench prints `iip3_cubic_dbm`, the worse channel's intercept that the relation above predicts from the fitted parameters: the pin cubic plus the gate cubic times the square of the model's gain from pin to gate at 1 MHz. It is set against the model's own two-tone `iip3_dbm`.

## The model bench

`python3 -m benches.model` runs the three block decks, fits, writes `model_card.spice`, compiles the model with OpenVAF in the run folder, and runs `model_twotone.sp` on the model alone: two tones 1.0 and 1.2 MHz above a 2.44 GHz LO at -40 and at -35 dBm each, then one tone at -40 dBm. It prints `iip3_dbm` (the worse level, channel and product), the IM3 slope between the levels and the floor of the one-tone run in the product bins. It then runs `model_frontend.sp`, one transistor transient of the whole front end (tone at LO + 1 MHz, -40 dBm, settle released at 0.4 us, window 0.5 to 1.5 us, reltol 1e-3), and prints `gain_error_db`, the larger of the I and Q differences between the model's conversion gain at 1 MHz and the transistors'. The fit never reads that transient. It also prints the running RF gain seen in it against the fitted one, for reference, and the CPU time of each block deck. Any ngspice or OpenVAF failure ends the bench with a non-zero exit.

The comparison transient starts first and runs beside the block runs, the fit and the model runs, so the bench keeps two cores busy for about the length of the comparison.

## Results

Runs of `signoff sim signoff/karif.toml model --corner CORNER -j 2` with the channel from its extraction and the other blocks from their schematics. Model figures come from the model, transistor gains from the bench's own comparison transient (extracted channel).

| Corner | Run | Model gain (model) | Transistor gain (extracted channel) | gain_error_db | gain_error_db before (run) | Model IIP3 at -40 / -35 dBm (model) | iip3_cubic_dbm (model) | IM3 slope | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typ | `run_typ2` | 30.24 dB | 30.24 dB | 0.02 dB | 0.40 dB (`base_typ`) | -17.41 / -17.40 dBm | -17.43 dBm | 2.94 | 12.0 min |
| slow_hot | `run_slow_hot2` | 28.07 dB | 28.07 dB | 0.06 dB | 0.53 dB (`slow_hot1`) | -19.82 / -19.93 dBm | -19.77 dBm | 2.93 | 13.3 min |
| slow_cold | `run_slow_cold2` | 29.90 dB | 29.89 dB | 0.04 dB | 0.45 dB (`.ci/run` at 257c37c) | -18.03 / -18.06 dBm | -18.04 dBm | 2.94 | 12.7 min |
| fast_cold | `run_fast_cold2` | 31.20 dB | 31.20 dB | 0.01 dB | 0.32 dB (`fast_cold1`) | -16.77 / -16.77 dBm | -16.81 dBm | 2.95 | 14.0 min |

The model gain is the worse channel's. The fitted RF gain reads 16.07 dB at typ against 16.05 dB in the comparison transient, where the frozen .ac gives 16.58 dB. The running RF gain is 0.935 to 0.946 times the frozen one at the four corners. The comparison transient at reltol 1e-3 reads about 0.13 dB below one at 1e-4, so the agreement within 0.03 dB is partly that of two transients at the same tolerance. The model's intercept from its own two-tone agrees with `iip3_cubic_dbm` within 0.03 dB at typ and slow_cold and 0.04 dB at fast_cold. At slow_hot it agrees within 0.05 dB at -40 dBm and reads 0.16 dB lower at -35 dBm, where the IM3 slope of 2.93 shows that the products are no longer purely third-order. The pin cubic's products pass through the gate cubic as well, which adds fifth-order terms that the relation leaves out.

The CPU column is the whole bench on a machine shared with other simulations, so it is above the roughly 10 minutes of one rx_tran. Of the 12.0 minutes at typ, the running transient took 3.4, the frozen .ac runs 0.4, the model runs 0.7 and the comparison transient the rest. The same bench before this fit took 9.9 minutes on the same machine (run `base_typ`) and 9.3 minutes in an earlier, quieter run (`typ2`).

### Intercept against the transistors

The transistor intercepts come from the two-tone of the whole front end (`make twotone`, extracted channel, worse of I and Q and of both products): typ from the record "Two-tone linearity of the whole front end" (Results), the other corners as given in the architecture's "Where the design stands". Those records do not name their run folders.

| Corner | Input per tone | Transistors | Model before (run) | Model after (run) |
|---|---|---|---|---|
| typ | -40 dBm | -17.55 dBm | -16.52 dBm (`typ2`) | -17.41 dBm (`run_typ2`) |
| typ | -35 dBm | -17.61 dBm | -16.65 dBm (`typ2`) | -17.40 dBm (`run_typ2`) |
| slow_hot | -40 dBm | -19.99 dBm | -16.50 dBm, worse level (`slow_hot1`) | -19.82 dBm (`run_slow_hot2`) |
| slow_hot | -35 dBm | -19.51 dBm | | -19.93 dBm (`run_slow_hot2`) |
| slow_cold | worse level | -18.3 dBm | -16.98 dBm (`.ci/run` at 257c37c) | -18.06 dBm (`run_slow_cold2`) |
| fast_cold | worse level | -17.3 dBm | -16.73 dBm (`fast_cold1`) | -16.77 dBm (`run_fast_cold2`) |

The model is now within 0.25 dB of the transistors at typ, slow_cold and slow_hot at -40 dBm, and 0.42 dB below them at slow_hot at -35 dBm, where the transistors' intercept rises with drive. At fast_cold it barely moved and stays 0.5 dB optimistic, which the stage readings do not explain yet. The model before had only the frozen Gm stage and baseband stage terms. The `iip3` row takes the model's worse level. At slow_hot that is now -19.93 dBm against the row's -20 dBm, a margin of 0.07 dB, where the transistors read -19.99 dBm at -40 dBm per tone.

### After the limiter change

The limiter's output stage changed to 36u over 8u, which raises the level at which the quad gates cross (`doc/failures/gm-pair-headroom-slow-hot.md`, attempt 5). The model bench in `.ci/run` on a clean clone of commit 7146fc9 read the figures below, with no change to the model or its fit. The transistor intercepts are the two-tone record `tt6_sh` at slow_hot on the same design, and `tt5_pair` at the other corners, which ran an intermediate 24u over 5u stage (`doc/twotone.md`).

| Corner | Model gain (model) | gain_error_db | Model IIP3 at -40 / -35 dBm (model) | Transistors at -40 / -35 dBm |
|---|---|---|---|---|
| typ | 30.33 dB | 0.014 dB | -17.34 / -17.33 dBm | -17.48 / -17.52 dBm (intermediate stage) |
| slow_hot | 28.72 dB | 0.057 dB | -18.41 / -18.43 dBm | -18.23 / -18.33 dBm |
| slow_cold | 30.00 dB | 0.053 dB | -18.03 / -18.04 dBm | -18.04 / -18.11 dBm (intermediate stage) |
| fast_cold | 31.29 dB | 0.012 dB | -17.06 / -17.05 dBm | -17.47 / -17.53 dBm (intermediate stage) |

At slow_hot the model now reads 0.18 dB below the transistors at -40 dBm and 0.10 dB below at -35 dBm, so the row judged on the model is a little pessimistic there. At fast_cold it stays about 0.4 dB optimistic, as before.

### Stage by stage

The fitted cubics at typ (run `run_typ2`, channel I) and slow_hot (run `run_slow_hot2`, channel I), each referred to its own stage input:

| Stage | Reading | typ | slow_hot |
|---|---|---|---|
| LNA and switch (pin to Gm input) | Product at 2.425 GHz | 105 1/V^2 at 29 degrees | 125 1/V^2 at 49 degrees |
| Gm stage and quad (Gm input to gate) | Compression, -45 to -35 dBm | -14.0 1/V^2 | -24.8 1/V^2 |
| Baseband stage (gate to output) | Compression, -45 to -35 dBm | -1.04 1/V^2 | -1.11 1/V^2 |
| Sum at the pin | `rf_third_order` | -474 1/V^2 | -897 1/V^2 |

Channel Q reads -10.1 1/V^2 for the Gm stage and quad at typ, and -303 1/V^2 at the pin. The compressions behind these figures are small (-0.12 and -0.08 dB for the Gm stage and quad at typ), and the channels differ by more than the drawn cell explains, so some of the difference is the window-to-window drift of the transient. A large tone of -30 dBm reads the compression 3.4 times larger and the channels closer (-12.9 and -11.3 1/V^2, run `run_typ1`), but the intercept then came out 0.40 dB above the transistors at typ and 0.73 dB at slow_hot (run `run_slow_hot1`), because the Gm stage and quad's effective cubic falls with drive (-12.9 at -30 dBm against -14.0 1/V^2 at -35 dBm for channel I), so a fit at -30 dBm underrates the products of a two-tone at -40 dBm, whose envelope peaks at -34 dBm.

A 1.6 us version of the running transient with the LNA gate saved (typ, large tone at -30 dBm, run `running_long_typ`, made outside the bench) shows the LNA gate 11.6 mV above its bias just after the step, relaxing with a time constant near 0.43 us. The LNA's gain change follows it, from 0.44 dB to 0.06 dB over 1 us, and so does its product at 2.425 GHz, which falls from 108 to 47 1/V^2. The Gm stage and quad and the baseband stage hold their compression within 0.05 dB over the same time.

### What the model leaves out

The LNA's gate-bias shift also moves with the envelope of a two-tone, and at a spacing of 200 kHz its time constant lets about half of it through with a phase lead near 60 degrees. The model has no memory of that kind, and the LNA's cubic it carries is read 50 to 250 ns after the step, where the shift still adds to it. The model's other parts are memoryless cubics fitted near -35 dBm, so it misses any change of the products with drive, such as the rise of the transistors' intercept from -40 to -35 dBm at slow_hot.

## Planted fault

`tests/faults/lna_replica_width.patch` enters the LNA's replica diode as 35 um instead of 3.5 um, a decimal slip. The input device then mirrors 11 to 1 instead of 110 to 1, and the LNA runs at a tenth of its current. The fit reads the LNA's gain from its own runs, so the model moves with the circuit. At typ, with the patch applied to a copy and the netlists rebuilt (run `fmodel`, `signoff sim signoff/karif.toml model --corner typ`, made with the earlier fit that took the RF gain from the frozen .ac), the model's conversion gain read 6.05 dB against 30.63 dB without the slip, the transistors' 6.01 dB, and `gain_error_db` 0.04 dB. The model's own comparison is blind to a slip that the fit reads. In CI this fault is caught by the short `s11` row, which reads -7.24 to -3.44 dB at the four corners with the patch (run `fs11`) against the -10 dB limit. With the patch, the noise figure is 20.2 to 31.1 dB at slow_hot, slow_cold and fast_cold (runs `fnf` and `fnf2`). At typ the whole-front-end operating point of rx_nf fails, so the noise-figure row would error there rather than fail, and it is not the row the fault names.

The fault before it wired channel Q in `karif_rx` to the bias line of channel I, as a copied instance line would. The fit did not read that slip, and it was caught by `model_gain`: gain_error_db was 5.98 dB at typ (run `fault_typ`), and 5.49 to 6.77 dB at the other corners in `.ci/run` at commit 257c37c. A fault aimed at `model_gain` reruns the whole model bench, with its 1.5 us transistor transient, at all four corners. signoff runs the three faults side by side with a share of the cores each, so that fault alone took 990 s of CI (failure note "CI over its 30-minute aim"). It was dropped from the fault list for that reason. Its patch is in the history up to commit 8609901. The running transient now fits each channel on its own, so the same slip would reach the model's channel Q and `model_gain` would likely pass. That patch was not rerun.

Two slips in the LNA load were tried first and dropped. A load 13 um long instead of 6.5 um raised the gain by only 2.3 dB, because the loss of Ld sets most of the tank's resistance, and the model's intercept at typ fell to -19.09 dBm, inside the row. A width of 5 um instead of 10 um made the whole-front-end operating point fail, so the row would have failed by a crash.
