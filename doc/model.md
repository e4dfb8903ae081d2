# Behavioural model of the front end

`model/karif_rx.va` is a continuous-time Verilog-A model of both channels, compiled by OpenVAF and run in ngspice through OSDI. It presents 50 ohm at RF_IN and at each LO pin, takes the RF pin voltage, and mixes it by a smooth sign of each LO pair. Each channel then has its first-order pole, the notch high-pass, a baseband stage with a third-order term, and a supply-coupling term. The pole and notch states are internal nodes built from `ddt`, so nothing in the model depends on events, which OpenVAF would compile and then get wrong.

## Equations

For channel I (channel Q is the same with its own parameters and LO_QP, LO_QN):

```
m(t)    = rf_gain_i * conversion_i * mixer_gain_i * V(RF_IN) * tanh(lo_sharpness * V(LO_IP, LO_IN))
p + dp/dt / (2 pi pole_hz_i)   = m            (channel pole)
n + dn/dt / (2 pi notch_hz_i)  = p            (low-pass copy for the notch)
u       = p - n                              (baseband gate)
out_i   = baseband_gain_i * (u + third_order_i * u^3) + supply_gain_i * (V(VDD) - vdd_nominal)
V(BB_IP) = output_common_mode + out_i / 2,  V(BB_IN) = output_common_mode - out_i / 2
```

The tanh of 50 V^-1 times the 0.4 V LO difference at the pins gives a fundamental within 0.01 dB of the 2/pi of a hard switch, so the model's conversion gain at 1 MHz is 2/pi times the product of the gains and the notch and pole responses. The model decks need a time step of 5 ps to resolve the commutation edges. At 20 ps the gain reads 0.06 dB high.

## Parameters and how each is fitted

Every parameter comes from block runs at the corner being judged, simulated by the `model` bench through the corner header and the cells of that corner (the channel from its extraction). Channel I and Q are one drawn cell, so the channel runs are made on channel I alone and serve both.

| Parameter | Quantity | Block run and method |
|---|---|---|
| `rf_gain` | Pin to Gm input (gp - gn) with the quads running, V/V | `model_rf.sp`: whole front end, quads frozen in each state, .ac at 2.441 GHz for pin to LNA output and the LNA output impedance. `model_mixer.sp` gives the channel's RF input admittance and Gm divider while it runs, and `model_channel_ac.sp` the frozen admittance. The LNA output is loaded with the admittance change of both channels |
| `conversion` | Running over 2/pi of frozen gain, at low offset | `model_mixer.sp`: channel I with both of its limiters driven by the LO, tones 10 and 25 MHz above the LO at the Gm input, settle released at 0.2 us, window 0.25 to 0.45 us at reltol 1e-3. Divided by the frozen gain at the same offsets, then carried to low offset (see below) |
| `mixer_gain` | Frozen gain from Gm input to the baseband gate, mid-band | Mid-band gain of the `model_channel_ac.sp` sweep over `baseband_gain` |
| `baseband_gain` | Gate to differential output at 1 MHz | `model_channel_ac.sp`, mean of both frozen states |
| `pole_hz`, `notch_hz` | Corners of the frozen channel | -3 dB points either side of the peak of the Gm input to output sweep, 100 Hz to 100 MHz, mean magnitude of both states |
| `third_order` | Cubic coefficient at the gate, 1/V^2 | `model_im3.sp`: one 1 MHz tone of about 15 mV into the Gm inputs, quad frozen, third harmonic read at the Gm input, the gate and the output |
| `supply_gain` | Differential output over VDD ripple at 1 MHz | `model_rf.sp`, .ac on VDD with the quads frozen, the larger of the two states, signed by its real part |

The conversion factor rises with the offset, because the running channel has its pole above the frozen one (15.6 against 14.5 MHz at typ). With k0 the factor at low offset and fr the running pole, the ratio at offset f is k0 sqrt(1 + (f/fp)^2) / sqrt(1 + (f/fr)^2), and the two offsets give both. At typ the factor read 0.868 at 10 MHz and 0.896 at 25 MHz, which gives 0.848 at low offset. A separate run at 40 MHz read 0.915 where this predicts 0.913.

The third-order coefficient is fitted stage by stage. The Gm stage is taken as x + c1 x^3 ahead of the mixer pole and the baseband stage as u + c2 u^3, and the harmonics at the three nodes give c1 and c2 after the frozen responses at 3 MHz and 1 MHz are divided out. When the quad switches, the Gm stage's products are commutated with its fundamentals, so the model carries a single coefficient at the gate, c2 + c1 / G^2, where G is the running gain from Gm input to gate (2/pi times the conversion factor times the frozen gain). At typ c1 is -7.18 and c2 is -1.03 1/V^2, and the folded coefficient is -2.13 1/V^2, so the Gm stage contributes about half of the products. The LNA's own third-order term and any nonlinearity of the switching quad are not in the model.

## The model bench

`python3 -m benches.model` runs the four block decks, fits, writes `model_card.spice`, compiles the model with OpenVAF in the run folder, and runs `model_twotone.sp` on the model alone: two tones 1.0 and 1.2 MHz above a 2.44 GHz LO at -40 and at -35 dBm each, then one tone at -40 dBm. It prints `iip3_dbm` (the worse level, channel and product), the IM3 slope between the levels and the floor of the one-tone run in the product bins. It then runs `model_frontend.sp`, one transistor transient of the whole front end (tone at LO + 1 MHz, -40 dBm, settle released at 0.4 us, window 0.5 to 1.5 us, reltol 1e-3), and prints `gain_error_db`, the larger of the I and Q differences between the model's conversion gain at 1 MHz and the transistors'. The fit never reads that transient. It also prints the running RF gain seen in it against the fitted one, for reference. Any ngspice or OpenVAF failure ends the bench with a non-zero exit.

The transistor transient starts first and runs beside the block runs, the fit and the model runs, so the bench keeps two cores busy for about the length of the transient. In the single-corner runs below, made when the decks still ran one after another, typ took 9.3 CPU-minutes, of which the transistor transient took 7.2 and the block runs and the model runs 2.1. fast_cold took 11.3 CPU-minutes.

## Results

Runs of `signoff sim signoff/karif.toml model` with the channel from its extraction and the other blocks from their schematics.

| Corner | Run | Model gain (model) | Transistor gain (extracted channel) | gain_error_db | Model IIP3 (model) | IM3 slope | Floor below IM3 | CPU |
|---|---|---|---|---|---|---|---|---|
| typ | `typ2` | 30.63 dB | 30.24 dB | 0.40 dB | -16.65 dBm | 3.00 | 39.0 dB | 9.3 min |
| slow_hot | `slow_hot1` | 28.60 dB | 28.07 dB | 0.53 dB | -16.50 dBm | 3.00 | 42.2 dB | 9.9 min |
| fast_cold | `fast_cold1` | 31.52 dB | 31.20 dB | 0.32 dB | -16.73 dBm | 3.00 | 35.6 dB | 11.3 min |

slow_cold was not run in these single-corner runs. In `.ci/run` on a clean clone of commit 257c37c the bench read gain_error_db 0.40, 0.53, 0.45 and 0.32 dB and iip3_dbm -16.64, -16.50, -16.98 and -16.73 dBm at typ, slow_hot, slow_cold and fast_cold (model against the extracted channel). The floor is the one-tone run's level in the product bins, below the two-tone products at -40 dBm, so it costs the intercept less than 0.2 dB. The model reads high at both corners. Of the 0.40 dB at typ, 0.24 dB is RF gain. The running pin to Gm input gain in the transistor transient is 16.05 dB, the fit gives 16.29 dB and the frozen .ac 16.58 dB, so the loading estimate recovers about half of the change. The comparison transient at reltol 1e-3 also reads about 0.13 dB below one at 1e-4.

The model's intercept at typ against the transistor two-tone record (`make twotone`, whole front end, typ, extracted channel, pin level):

| Input per tone | Model IIP3 (model, `typ2`) | Transistor IIP3 (extracted channel, `make twotone`) |
|---|---|---|
| -40 dBm | -16.52 dBm | -17.55 dBm |
| -35 dBm | -16.65 dBm | -17.61 dBm |

The model is about 1 dB optimistic. A first fit with the frozen RF gain and the conversion factor at one offset read -17.04 and -17.18 dBm, closer but with a model gain 1.1 dB high. The remaining difference is third-order distortion that the frozen block runs do not see. The two-tone split in `doc/twotone.md` puts about 0.5 dB of it in the channel with its quad running and 0.3 dB in the switch and LNA at typ, so the `iip3` row's margin (3.3 dB at typ on the model) should be read as about 2.3 dB on the transistors.

## Planted fault

`tests/faults/lna_replica_width.patch` enters the LNA's replica diode as 35 um instead of 3.5 um, a decimal slip. The input device then mirrors 11 to 1 instead of 110 to 1, and the LNA runs at a tenth of its current. The fit reads the LNA's gain from its own .ac run, so the model moves with the circuit. At typ, with the patch applied to a copy and the netlists rebuilt (run `fmodel`, `signoff sim signoff/karif.toml model --corner typ`), the model's conversion gain reads 6.05 dB against 30.63 dB without the slip, the transistors' 6.01 dB, and `gain_error_db` 0.04 dB. The model's own comparison is blind to a slip that the fit reads. In CI this fault is caught by the short `s11` row, which reads -7.24 to -3.44 dB at the four corners with the patch (run `fs11`) against the -10 dB limit. With the patch, the noise figure is 20.2 to 31.1 dB at slow_hot, slow_cold and fast_cold (runs `fnf` and `fnf2`). At typ the whole-front-end operating point of rx_nf fails, so the noise-figure row would error there rather than fail, and it is not the row the fault names.

The fault before it wired channel Q in `karif_rx` to the bias line of channel I, as a copied instance line would. The fit does not read that slip, and it was caught by `model_gain`: gain_error_db was 5.98 dB at typ (run `fault_typ`), and 5.49 to 6.77 dB at the other corners in `.ci/run` at commit 257c37c. A fault aimed at `model_gain` reruns the whole model bench, with its 1.5 us transistor transient, at all four corners. signoff runs the three faults side by side with a share of the cores each, so that fault alone took 990 s of CI (doc/failures/ci-time.md). It was dropped from the fault list for that reason. Its patch is in the history up to commit 8609901.

Two slips in the LNA load were tried first and dropped. A load 13 um long instead of 6.5 um raised the gain by only 2.3 dB, because the loss of Ld sets most of the tank's resistance, and the model's intercept at typ fell to -19.09 dBm, inside the row. A width of 5 um instead of 10 um made the whole-front-end operating point fail, so the row would have failed by a crash.
