# Karif datasheet

Karif is the receive front end of a 2.4 GHz IEEE 802.11 direct-sequence WLAN radio on IHP SG13G2 lv devices at 1.2 V. It takes the antenna pin to differential I and Q baseband by direct conversion, with a noise figure of at most 7 dB at every corner. Behind each mixer a dc notch removes the offset of LO self-mixing. Its resistor is a deep-triode PMOS whose on-resistance is set by a saturated replica (B. Razavi, CMOS RF Receiver Design for Wireless LAN Applications, Section III.B), which puts the corner near 5 kHz without a megohm poly resistor. A test mode parks the antenna pin on 50 ohm and lets a production tester drive the notch inputs and read the notch corner and the low-frequency gain at the baseband pins.

```
 RF_IN -- rf_switch -- Lg -- lna (Ls, Ld) --+-- channel I: C2, Gilbert mixer, notch, baseband_amp --> BB_IP, BB_IN
                                             +-- channel Q: C2, Gilbert mixer, notch, baseband_amp --> BB_QP, BB_QN
 LO_IP, LO_IN, LO_QP, LO_QN --> lo_limiter x4 --> quads        TBUS_P, TBUS_N --> test gates at the notch inputs
 TEST, SETTLE, CLK, RST_N --> test_control --> en_rx, en_test, settle       IREF --> bias       INOTCH --> notch replicas
```

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD, VDDD | 1.08 to 1.32 V, VDDD equal to VDD |
| Temperature | -20 to 85 C |
| RF input | 2.40 to 2.48 GHz, -100 to -20 dBm, from 50 ohm. Input 1 dB compression at -27.1 dBm available at typ and -28.7 dBm at slow_hot, one tone at LO + 1 MHz against the gain at -40 dBm (record "Single-tone compression of the whole front end", runs `build/runs/compression` and `build/runs/compression_reference`, channel extracted, on the limiter before its output stage changed) |
| LO | 2.40 to 2.48 GHz in quadrature, 0.4 V peak at each pin from 50 ohm, working from 0.25 V peak |
| IREF | 20 uA into the pin |
| INOTCH | 0.52 uA out of the pin |
| TBUS_P, TBUS_N dc | within 0.15 V of the mixer output common mode, each through 50 ohm |
| CLK | 44 MHz |
| Baseband load | 1 pF to VSS on each pin |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Analog supply and ground |
| VDDD | supply | Supply of test_control |
| RF_IN | input | Antenna pin, 50 ohm, dc at 0 V |
| LO_IP, LO_QP, LO_IN, LO_QN | input | Quadrature LO at 0, 90, 180 and 270 degrees, 50 ohm each |
| BB_IP, BB_IN, BB_QP, BB_QN | output | Differential I and Q baseband |
| IREF | input | Bias reference current |
| INOTCH | input | Notch corner current, shared by the replicas of both channels |
| SETTLE | input | CMOS, high closes the settle switches, used by the baseband processor before a packet |
| TEST | input | CMOS, asynchronous, high selects test mode |
| TBUS_P, TBUS_N | input | Tester drive at the notch inputs of both channels in test mode |
| CLK, RST_N | input | Clock and active-low reset of test_control |

## Operation

In receive mode the series switch passes the antenna pin to the LNA, whose output drives both channels through C2. Each channel's Gilbert mixer is switched by a quad driven from its own pair of LO limiters. The mixer output passes the notch's coupling caps, whose baseband side is held at VCM by the deep-triode devices, and the degenerated baseband stage drives the pins. The first channel pole is set by CL across the mixer loads.

When the LO starts, or the mode changes, the mixer output common mode moves and the coupling caps pass the step to the baseband gates. The settle switches (about 1 kohm to VCM) recharge the caps in a few tens of nanoseconds. SETTLE from the pin closes them directly. A user releases SETTLE before the packet arrives, because a signal present at the release is stored on the caps and decays only with the notch.

test_control sequences each mode change. TEST passes a two-flop synchroniser, and a change of the synchronised mode closes the settle switches, drops the old enable, waits one clock with both enables low, raises the new enable and holds settle for 16 clocks (0.36 us at 44 MHz). While RST_N is low the enables and settle follow the pins directly, so a dc or small-signal measurement needs no clock. The 16-clock hold also follows the release of RST_N.

In test mode the series switch opens, the shunt switch parks the antenna pin on 50 ohm, and the test gates connect TBUS_P and TBUS_N to the notch inputs in place of the mixer outputs. A tester drives TBUS differentially around the mixer output common mode and reads the notch corner and the in-band gain at the baseband pins. doc/test_mode.md gives the procedure and the tolerance against the receive-mode figures.

## Results

Every row of the specification and the project's own rows at each corner, worst over the mismatch samples where a row has them, from `.ci/run` on a clean clone of commit 7146fc9 (2026-12-23), where every row passed and both configurations signed off. A window row shows the range over its samples. The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C), with the passives at the matching corners. In every transistor deck the channel is its Magic extraction (capacitance only, parallel fingers merged), and the switch, LNA, limiters and bias are schematics. The noise figure is a double-sideband estimate from .noise, as the specification defines it. In its frozen-quad run both Gm gates are held by 10 nF, the impedance that C2 and the bypass capacitor give them at RF, because the running quad moves the gate-bias network's 1 MHz noise up to the LO.

<!-- results: generated by python3 -m karif.datasheet, edit the generator, not this table -->
| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Samples | Source |
|---|---|---|---|---|---|---|---|
| nf: Noise figure at 1 MHz baseband, estimate from .noise (LNA, then mixer and baseband with the quad frozen in each LO state) combined by Friis | at most 7 dB | 4.608 | 5.713 | 4.921 | 3.836 | none | transistors, channel extracted |
| s11: S11 over 2.40 to 2.48 GHz, worst point | at most -10 dB | -23.98 | -23.35 | -24.08 | -20 | none | transistors, channel extracted |
| gain: Conversion gain at 1 MHz, differential baseband over RF pin voltage, worse of I and Q, from transistors | at least 24 dB | 30.32 | 28.72 | 30 | 31.29 | none | transistors, channel extracted |
| gain_stretch: Conversion gain at 1 MHz, stretch goal | at least 30 dB (stretch) | 30.32 | 28.72 | 30 | 31.29 | none | transistors, channel extracted |
| iip3: In-channel IIP3 from the model, tones 1.0 and 1.2 MHz above the LO | at least -20 dBm | -17.34 | -18.43 | -18.04 | -17.06 | none | model (fit to transistors, channel extracted) |
| notch: DC notch corner, extracted channel core under mismatch | 2 to 11 kHz | 4.574 to 4.725 | 3.705 to 3.823 | 4.551 to 4.709 | 5.643 to 5.797 | 20 | transistors, channel extracted |
| psrr: Rejection of a 1 MHz supply ripple, conversion gain over supply-to-differential-output gain, LO quad static, extracted channel core under mismatch | at least 35 dB | 51.02 |  |  |  | 8 | transistors, channel extracted |
| psrr_corners: Rejection of a 1 MHz supply ripple at every corner, extracted channel core, no mismatch | at least 35 dB | 51.44 | 49.53 | 49.01 | 53.14 | none | transistors, channel extracted |
| power: Supply power from a transient with the LO running, from transistors | at most 18 mW | 14.82 |  |  |  | none | transistors, channel extracted |
| isolation: Test-mode isolation at 2.45 GHz, RF pin to LNA output, between the two modes, stretch goal | at least 25 dB (stretch) | 30.57 | 31.17 | 31.18 | 29.76 | none | transistors, channel extracted |
| function_typ: Whole front end downconverts an upper-sideband tone to I and Q in quadrature, as image rejection | at least 25 dB | 94.14 |  |  |  | none | transistors, channel extracted |
| function: Whole front end downconverts an upper-sideband tone to I and Q in quadrature at every corner, as image rejection | at least 25 dB | 94.14 | 99.91 | 105.2 | 94.53 | none | transistors, channel extracted |
| lo_startup: LO limiter reaches full swing after the supply ramp, from transistors | at most 100 ns | 11.29 | 37.1 | 30.65 | 4.435 | none | schematic |
| lo_stability: Phase margin of the LO limiter's self-bias feedback loop | at least 45 deg | 84.84 | 82.17 | 81.1 | 86.99 | none | schematic |
| model_gain: Model conversion gain against the transistors' at 1 MHz, magnitude of the difference | at most 1 dB | 0.01448 | 0.0566 | 0.05339 | 0.01179 | none | model (fit to transistors, channel extracted) |
| control_bench: Self-checking bench of the test-mode controller, failed checks | at most 0 | 0 |  |  |  | none | RTL and gate netlist in Icarus, run once |
| control_reset: Reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  |  |  | none | RTL and gate netlist in Icarus, run once |
| control_routed: Stock OpenROAD flow of the controller, routing violations | at most 0 | 0 |  |  |  | none | routed block in OpenROAD, run once |
| control_setup_slow: Setup slack at the slow corner with a 5% derate | at least 0 ns | 19.78 |  |  |  | none | routed block in OpenROAD, run once |
| control_hold_slow: Hold slack at the slow corner with a 5% derate | at least 0 ns | 0.5608 |  |  |  | none | routed block in OpenROAD, run once |
| control_setup_fast: Setup slack at the fast corner with a 5% derate | at least 0 ns | 21.36 |  |  |  | none | routed block in OpenROAD, run once |
| control_hold_fast: Hold slack at the fast corner with a 5% derate | at least 0 ns | 0.1161 |  |  |  | none | routed block in OpenROAD, run once |
| vcm_stability: Phase margin of the VCM follower loop in bias, settle switches open | at least 45 deg | 76.77 | 89.74 | 84.65 | 77.87 | none | schematic |
| bias_startup: Bias lines and VCM within 2 mV of their operating point after the supply ramp, settle switches closed | at most 2000 ns | 1100 | 1351 | 1398 | 874.1 | none | schematic |
| irr_mismatch: Image rejection of an upper-sideband tone, whole front end under 8 seeded mismatch samples | at least 25 dB | 28.37 |  |  |  | 8 | transistors, channel extracted |
| test_mode_corner: Notch corner read through TBUS in test mode against the same channel in receive mode, worse of I and Q | at most 0.2 % | 0.007989 | 0.005502 | 0.009273 | 0.008206 | none | transistors, channel extracted |
| test_mode_gain: In-band gain at 1 MHz read through TBUS in test mode against the receive-mode gain from the mixer outputs, worse of I and Q | at most 0.03 dB | 0.001126 | 0.0008806 | 0.00119 | 0.001213 | none | transistors, channel extracted |
| mode_change_recovery: Worst \|baseband gate - VCM\| just after each settle release, both mode changes, TBUS 0.15 V below and above the receive-mode mixer output common mode | at most 20 mV | 0.1868 | 0.4602 | 0.3455 | 0.1413 | none | transistors, channel extracted, logic in kit cells |
| mode_change_junctions: Largest forward voltage over both mode changes across every notch junction: triode, settle and replica PMOS to their n-well at VCM, transmission and test gates to VDD and VSS | at most 300 mV | 86.42 | 81.89 | 83.2 | 85.13 | none | transistors, channel extracted, logic in kit cells |
<!-- end of generated results -->

## Curves

The plots are written by `python3 -m karif.datasheet` from the folder of the CI run named above.

![Conversion gain against baseband frequency](gain_frequency.png)

Conversion gain against baseband frequency at each corner. The shape is the frozen channel's response from its Gm input to the baseband pins (the model bench's block run, extracted channel), set at 1 MHz to the transistor transient's conversion gain of rx_tran. The notch sits at 3.7 to 5.8 kHz and the channel pole near 15 MHz.

![Noise figure and gain over the corners](corners.png)

Noise figure (rx_nf, estimate from .noise) and conversion gain (rx_tran, transistors) at each corner, extracted channel, with the limits dashed.

![Two-tone spectrum of the model](model_twotone.png)

I output of the model at typ with two tones of -35 dBm at LO + 1.0 and + 1.2 MHz (model bench), over a 5 us window. The third-order products at 0.8 and 1.4 MHz set the model's IIP3 of -17.3 dBm at typ.

![Channel layout](channel_layout.png)

The channel as drawn by `layout/channel.tcl` (709.6 by 127.0 um), rendered by `layout/render.py`.

## Limitations

The conversion gain misses the 30 dB stretch goal at slow_hot (28.72 dB), and image rejection under mismatch reaches 28.4 dB in the worst of eight samples at typ against an aim of 35 dB (doc/failures/gain-spread.md, doc/failures/quadrature-mismatch.md). The transistor two-tone (make twotone, doc/twotone.md) reads -18.23 dBm of in-channel IIP3 at slow_hot, 1.8 dB inside the limit and short of the project's -18 dBm aim, and the model that judges the iip3 row agrees with it within 0.2 dB there (doc/model.md). Above the 1 dB point the gain keeps falling, to 4.7 dB of compression at -20 dBm at typ, and no gain step is built yet. No simulation has test_control in kit cells together with the LO running, and a TEST change within two clocks of the reset release swaps the enables without a break cycle while the settle switches are closed (doc/design_review.rst, cases 21 and 22).
