# Where the running conversion gain is lost

When the quad switches, the channel's gain from the Gm input to the baseband output is below 2/pi times its frozen-quad gain. In the model fit on the extracted channel this conversion factor is 0.868 at 10 MHz at typ (Behavioural model of the front end, section "Parameters and how each is fitted"). This record splits the factor of one channel into two parts. The first is the RF current lost between the Gm pair's channels and the quad's channels, in the capacitance at the common sources (DP and DN). The second is the commutation proper, which is the quad's baseband output current over 2/pi of the RF current that enters the quad.

## The bench

`benches/conversion_loss.toml` holds a command bench, `python3 -m benches.conversion_loss`, which must be run on the schematic (`--schematic`):

```
signoff sim benches/conversion_loss.toml conversion_loss --corner slow_hot --schematic --out build/runs/NAME
```

The bench copies the netlisted mixer and channel as `mixer_probed` and `channel_probed`, with a 0 V source in series with each Gm and quad drain, and runs the copy in the channel pins fixture. The sources change nothing in the circuit. The probed copy reads a running gain within 0.003% of the committed channel, so the copy is the circuit. Two decks are run one after the other:

- `conversion_loss_ac.sp` is the frozen .ac of `model_channel_ac.sp` at 1 to 25 MHz in both LO states. The frozen gain is the mean magnitude of the two states from the Gm input to the output.
- `conversion_loss.sp` is the model's mixer transient. It has two tones 10 and 25 MHz above a 2.44 GHz LO at the Gm input, the settle release at 0.2 us, and a window from 0.25 to 0.45 us at reltol 1e-3. It saves the PSP channel currents (`ids`) of the Gm pair and the quad, and the drain terminal currents from the sources.

`karif/commutation.py` takes the phasors over the window at each offset f. All currents are differential. Quad devices 1 and 2 sit on DP, and devices 2 and 3 drain into the positive output.

| Figure | Definition |
|---|---|
| `common_source` | Quad channel current summed per side, at LO + f, over the Gm channel current at LO + f |
| `gm_drain_db` | Gm drain terminal current over the Gm channel current, at LO + f (the Gm's own drain and gate-drain charge) |
| `quad_source_db` | Quad channel current over the Gm drain terminal current, at LO + f (the quad's source-side charge) |
| `commutation` | Quad drain terminal current at f over 2/pi of the quad channel current at LO + f |
| `running_gain` | Output at f over the Gm input at LO + f |
| `residual_db` | Running gain over 2/pi times `common_source` times `commutation` times the frozen gain at f |
| `source_image`, `source_third_upper`, `source_third_lower` | Quad channel current at LO - f, 3 LO + f and 3 LO - f, over that at LO + f |
| `lo_rise_ps`, `lo_fall_ps` | 10% to 90% of VDD on the quad gate line LOP |
| `common_source_v` | Mean of DP and DN over the window |

The KCL at DP balances exactly at the terminals, because every capacitance there lies inside a device model. So the loss at the common sources can only be seen between the channel currents, and the drain terminal current separates the Gm's share from the quad's. A run costs about 1.2 CPU-minutes.

## Results

Schematic channel, limiters and bias at every corner. The runs are `cl_typ2` and `cl_slow_hot2` under `build/runs`. The first runs, `cl_typ` and `cl_slow_hot`, had no drain sources and read the same channel-current figures within 0.005 dB.

| At 10 MHz | typ | slow_hot | slow_hot minus typ |
|---|---|---|---|
| Frozen gain, Gm input to output | 18.31 dB | 16.67 dB | -1.64 dB |
| Running gain over 2/pi of frozen | -0.64 dB | -1.15 dB | -0.51 dB |
| Common sources, in all | -1.33 dB | -1.82 dB | -0.49 dB |
| of which the Gm drains | -1.16 dB | -1.59 dB | -0.44 dB |
| of which the quad sources | -0.17 dB | -0.23 dB | -0.05 dB |
| Commutation | +0.37 dB | +0.52 dB | +0.15 dB |
| Residual of the cross-check | +0.32 dB | +0.15 dB | -0.17 dB |
| Gm transconductance at RF | 10.79 mS | 9.20 mS | -1.37 dB |
| LO edge, rise and fall | 49 and 44 ps | 69 and 62 ps | |
| Common sources, mean | 0.487 V | 0.354 V | |

| At 25 MHz | typ | slow_hot |
|---|---|---|
| Running gain over 2/pi of frozen | -0.44 dB | -0.94 dB |
| Common sources (Gm drains, quad sources) | -1.14 dB (-1.00, -0.14) | -1.55 dB (-1.38, -0.17) |
| Commutation | +0.61 dB | +0.73 dB |
| Residual | +0.09 dB | -0.12 dB |

The product of the two parts and the frozen gain reproduces the running gain within 0.32 dB at both corners and both offsets. The residual is the change of the Gm's transconductance and of the output load between the frozen .ac at f and the running channel at LO + f. Part of it is the running pole lying above the frozen one.

The loss at the common sources is the larger part at both corners, and almost all of it is in the Gm pair's own drain. The difference between the Gm drain terminal current and its channel current leads the DP voltage by 106 degrees and corresponds to about 300 fF on each side. This is the drain junction and gate-drain capacitance of the 320u/0.13u devices. The DP differential voltage at RF is 1.24 times the Gm input at typ, so the node has about 57 ohm on each side, set by the quad's 1/gm in parallel with that capacitance. The quad's own source-side charge costs less than 0.25 dB.

The commutation figure is above 1. The quad's source current carries the RF also at the image LO - f (10% of the LO + f current at typ, 14% at slow_hot) and at 3 LO + f and 3 LO - f (29% and 19% at typ, 36% and 19% at slow_hot), and the quad converts these to baseband as well. They come from the common sources' impedance changing twice per LO period while both sides conduct near the crossing, so part of the current that the first figure counts as lost is returned there. Only the product of the two parts is a net loss.

The running loss at slow_hot is 0.51 dB worse than at typ on the schematic, and 0.44 dB of it is current lost at the Gm drains. The commutation proper is 0.15 dB better at slow_hot, although the LO edges are 40% slower. The quad's gm is lower at ss and 85 C, so the node impedance rises against the same capacitance. The earlier split of the whole front end (Conversion gain under 30 dB at slow_hot) put 0.7 dB more loss in the commutation at slow_hot on the extracted channel. That figure also holds this loss at the common sources, because it is the whole gap between the transient and the frozen product. The extracted channel was not split here, since its devices have no instance currents to read. Its conversion factor at typ (0.868 at 10 MHz, -1.23 dB) is 0.6 dB below the schematic's, which is consistent with wiring capacitance added at DP and DN.

## What could recover gain at slow_hot

The split points at the capacitance on the Gm drains, not at the LO edge. Speeding up the limiters at slow_hot would not help, since the commutation part already improves there.

A wider quad was tried on the bench's copy (`conversion_loss_quad`, 60u with 24 fingers in place of 40u with 16, the committed cells unchanged). The runs are `cl_quad60_typ`, `cl_quad60_slow_hot` and `cl_quad60_fast_cold`, against `cl_fast_cold` for the committed quad at fast_cold (all schematic).

| At 10 MHz | typ, 40u | typ, 60u | slow_hot, 40u | slow_hot, 60u |
|---|---|---|---|---|
| Running gain, Gm input to output | 13.74 dB | 13.80 dB | 11.60 dB | 11.79 dB |
| Running over 2/pi of frozen | -0.64 dB | -0.72 dB | -1.15 dB | -1.16 dB |
| Gm drains | -1.16 dB | -1.16 dB | -1.59 dB | -1.58 dB |
| Quad sources | -0.17 dB | -0.29 dB | -0.23 dB | -0.38 dB |
| LO edge, rise | 49 ps | 58 ps | 69 ps | 83 ps |
| Common sources, mean | 0.487 V | 0.510 V | 0.354 V | 0.373 V |

At fast_cold the committed quad reads 15.17 dB, with -0.62 dB running over 2/pi of frozen, -0.91 dB at the Gm drains, -0.14 dB at the quad sources and +0.22 dB of commutation. The wider quad reads 15.22 dB there.

The wider quad gains 0.06 dB at typ, 0.19 dB at slow_hot and 0.05 dB at fast_cold, so it narrows the spread by 0.14 dB, but not through the conversion factor, which stays the same or gets worse. The gain comes from the Gm's headroom. The common sources rise by about 20 mV and the Gm's transconductance rises 2.9% at slow_hot against 1.3% at typ. The extra quad source charge cancels the lower node impedance, and the limiters see more load and slower edges. A wider quad alone is therefore not worth its LO load.

The figures suggest the following changes, none of which has been checked here:

- Less capacitance on the Gm drains. At about 300 fF on each side the Gm drains cost 1.16 dB at typ and 1.59 dB at slow_hot. If the loss scales with the capacitance, halving it would recover roughly 0.6 dB at typ and 0.8 dB at slow_hot, so slow_hot would gain 0.2 dB more than typ. Ways to do this are a Gm device with fewer, wider drain stripes or a narrower device at a larger overdrive, which would then need its degeneration retuned for the in-channel IIP3 row. The wiring on DP and DN in the layout is the other part of the capacitance, and it costs the extracted channel about 0.6 dB more than the schematic.
- More headroom for the Gm at slow_hot, which is where the wider quad's gain came from. A lower quad gate low level or a common-source voltage that tracks temperature would act at slow_hot more than at typ.

Neither change can close the 1.9 dB gap to the 30 dB stretch row at slow_hot by itself. Even the whole net loss of the conversion factor at slow_hot is only 1.15 dB on the schematic.

## Not run

The extracted channel and slow_cold were not split, and fast_cold was run only as the reference for the quad variant. The quad variant was not checked in the whole front end or on the extracted channel, and no change was made to the committed cells.
