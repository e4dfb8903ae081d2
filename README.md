# Karif

Karif is the receive front end of a 2.4 GHz IEEE 802.11 direct-sequence WLAN radio, on IHP SG13G2 lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It takes the antenna pin to differential I and Q baseband by direct conversion. Behind each mixer sits a dc notch whose resistor is a deep-triode PMOS, with its on-resistance set by a saturated replica (B. Razavi, CMOS RF Receiver Design for Wireless LAN Applications, Section III.B). That puts the corner near 5 kHz, below a thousandth of the 11 MHz chip rate, without a megohm poly resistor. A test mode parks the antenna pin on 50 ohm and lets a production tester drive the notch inputs.

```
 RF_IN --+-- series NMOS -- Cdc -- Lg --+-- lna (cascode, Ls) -- Ld 5.1 nH and 175 ohm to VDD
         |                               |
         +-- shunt NMOS -- rppd to VSS   +-- LNA_OUT --+-- channel I: C2, Gilbert mixer, notch, baseband_amp --> BB_IP, BB_IN
                                                       +-- channel Q: C2, Gilbert mixer, notch, baseband_amp --> BB_QP, BB_QN
 LO_IP, LO_IN --> lo_limiter x2 --> quad of channel I
 LO_QP, LO_QN --> lo_limiter x2 --> quad of channel Q
 TBUS_P, TBUS_N --> test gates at both notch inputs of each channel
 IREF --> bias (constant-gm core blended with IREF, VCM follower)      INOTCH --> notch replicas of both channels
 TEST, SETTLE, CLK, RST_N --> test_control (synthesised, kit cells on VDDD) --> en_rx, en_test, settle
```

The channel (mixer, notch and baseband stage) is drawn in Magic by `layout/channel.tcl`, and every deck that holds a channel simulates its extraction.

![Channel layout](doc/channel_layout.png)

## Results

The figures below come from `.ci/run` on a clean clone of main (commit 7146fc9, 2026-12-23), which ran `signoff run signoff/channel.toml` and `signoff run signoff/karif.toml` over the four corners of the specification. Every row passed, every planted fault was caught, and both ended in SIGNOFF PASS. In every deck the channel is its Magic extraction, with the parallel fingers merged back into kit devices and every wiring capacitance kept (`doc/failures/extracted-finger-devices.md`). The switch, LNA, limiters and bias are schematics. test_control is its synthesised netlist of kit cells in the decks that select or change the mode, and the decks that stay in receive mode take its lines from five inverters (`doc/failures/transient-logic-cost.md`). The noise figure is a double-sideband estimate from `.noise`, as the specification defines it. In its frozen-quad run both Gm gates are held by 10 nF, the impedance that C2 and the bypass capacitor give them at RF, because the running quad moves the gate-bias network's 1 MHz noise up to the LO. The datasheet (`doc/datasheet.md`) gives every row at every corner.

| Row | Limit | Worst over corners | Where | Source | Status |
|---|---|---|---|---|---|
| Noise figure at 1 MHz, double sideband (estimate) | at most 7 dB | 5.71 dB (4.61 dB at typ) | slow_hot | transistors | met |
| S11, 2.40 to 2.48 GHz | at most -10 dB | -20.0 dB | fast_cold | transistors | met |
| Conversion gain at 1 MHz | at least 24 dB | 28.72 dB (30.32 dB at typ) | slow_hot | transistors | met |
| Conversion gain, stretch | at least 30 dB | 28.72 dB | slow_hot | transistors | missed (stretch) |
| In-channel IIP3 | at least -20 dBm | -18.43 dBm (-17.34 dBm at typ) | slow_hot | model | met |
| DC notch corner, 20 mismatch samples at each corner | 2 to 11 kHz | 3.71 kHz (3.71 to 5.80 kHz) | slow_hot | transistors | met |
| Supply ripple rejection at 1 MHz, 8 mismatch samples | at least 35 dB | 51.0 dB | typ | transistors | met |
| Supply ripple rejection at 1 MHz, every corner | at least 35 dB | 49.0 dB | slow_cold | transistors | met |
| Power | at most 18 mW at typ | 14.8 mW | typ | transistors | met |
| Test-mode isolation at 2.45 GHz, stretch | at least 25 dB | 29.8 dB | fast_cold | transistors | met (stretch) |
| Image rejection of an upper-sideband tone, typ | at least 25 dB | 94.1 dB | typ | transistors | met |
| Image rejection, every corner | at least 25 dB | 94.1 dB | typ | transistors | met |
| LO limiter start-up after the supply ramp | at most 100 ns | 37.1 ns | slow_hot | transistors | met |
| LO limiter self-bias loop phase margin | at least 45 deg | 81.1 deg | slow_cold | transistors | met |
| Model against transistors, conversion gain at 1 MHz | at most 1 dB | 0.057 dB | slow_hot | model and transistors | met |
| test_control bench, reset test, routing violations | 0 each | 0, 0, 0 | one run | RTL, gates, routed block | met |
| test_control setup slack, slow and fast, 5% derate | at least 0 ns | 19.78 ns, 21.36 ns | one run | routed block | met |
| test_control hold slack, slow and fast, 5% derate | at least 0 ns | 0.561 ns, 0.116 ns | one run | routed block | met |
| VCM follower loop phase margin (own row) | at least 45 deg | 76.8 deg | typ | transistors | met |
| Bias start-up after the supply ramp (own row) | at most 2000 ns | 1398 ns | slow_cold | transistors | met |
| Image rejection, 8 mismatch samples at typ (own row) | at least 25 dB | 28.4 dB | typ sample 6 | transistors | met |
| Test mode against receive mode, notch corner (own row) | at most 0.2% | 0.0093% | slow_cold | transistors | met |
| Test mode against receive mode, gain at 1 MHz (own row) | at most 0.03 dB | 0.0012 dB | fast_cold | transistors | met |
| Baseband gates at each settle release after a mode change (own row) | at most 20 mV from VCM | 0.46 mV | slow_hot | transistors, logic in kit cells | met |
| Forward voltage of any notch junction over both mode changes (own row) | at most 300 mV | 86 mV | typ | transistors, logic in kit cells | met |
| Channel frozen gain, extracted channel alone (own row, `channel.toml`) | at least 16.6 dB | 18.67 dB | slow_hot | transistors | met |

The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C), with the resistor and capacitor corners that match. The input switch adds 0.074 to the noise factor at typ and 0.118 at slow_hot (bench rx_nf, figure `switch_noise_factor`).

The model (`model/karif_rx.va`, `doc/model.md`) takes every parameter from block runs at the same corner. Its RF gain and its third-order terms come from a short transient of the whole front end with both quads running (the LNA's product at RF, and the compression of the Gm stage with its quad and of the baseband stage), so it reads within 0.06 dB of the transistors' conversion gain and within 0.5 dB of the transistor two-tone at typ and slow_hot. The earlier model, whose only third-order terms came from frozen block runs, read -16.5 dBm at slow_hot where the transistors read -19.99 dBm (`doc/design_review.rst`, case 34). The two-tone split in `doc/twotone.md` showed that the channel set the intercept, with the Gm pair dropping into triode at slow_hot each time the two quad gates of a pair crossed near mid-supply. Each limiter's output stage now has a slow falling edge (36u of pull-up over 8u of pull-down), so the opposite phase is already high when a gate falls and the gates cross at 0.78 to 0.88 V. That took the transistor intercept at slow_hot from -19.99 to -18.23 dBm at -40 dBm per tone (`make twotone` at slow_hot, run `tt6_sh`) and the conversion gain there from 28.07 to 28.72 dB, while typ moved by under 0.1 dB (`doc/failures/gm-pair-headroom-slow-hot.md`, attempt 5). The project's aim of -18 dBm at every corner is still missed at slow_hot and, by 0.04 dB, at slow_cold. rx_psrr takes the conversion gain as 2/pi times the LNA's RF gain and the frozen channel gain, which reads the RF gain to the Gm input about 0.5 dB above the running quads, so the rejection figures may be optimistic by about that much.

The operating points are found with one setting in the shared fixtures `benches/frontend_pins.spice` and `benches/channel_pins.spice` and one more in the decks that run test_control in kit cells. Newton's absolute current test is 1 nA, because the baseband degeneration resistor carries no dc and its current settles only to the rounding at the baseband gates, which with the settle switches open are held only by their deep-triode devices. In the kit-cell view every node also has 1 Tohm to ground, for the flops' reset stacks. `make opcheck` solves the operating point of every deck at the four corners and the crossings (`doc/opcheck.md`, `doc/failures/operating-point-triode-gates.md`).

The drawn channel is 709.6 by 127.0 um (90,169 um2) with 2,189 fF of extracted wiring. It has zero errors in the kit's KLayout DRC deck and matches its schematic in LVS. Its frozen gain from the Gm gates to the baseband pins reads 19.34, 18.67 and 19.81 dB on the extraction at typ, slow_hot and fast_cold (`signoff/channel.toml`). The floorplan and matching are described in `doc/channel_layout.md`.

Four planted faults guard the work, each a patch that signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/quad_drain_on_mon.patch` | One quad drain on the wrong mixer output in `layout/channel.tcl` | channel_gain on the extraction |
| `tests/faults/lna_source_inductor.patch` | LNA source inductor entered as 5.7 nH | s11 at every corner |
| `tests/faults/lna_replica_width.patch` | LNA replica diode entered as 35 um, which moves the model's gain with the circuit | s11 at every corner |
| `tests/faults/control_hold_short.patch` | Settle hold of test_control one cycle short | control_bench |

Open items stand in `signoff/pending` with their reasons, and CI prints that list. CI's receive-mode decks run the inverter view of test_control, and the kit-cell view with the LO running is a record outside CI (`make controller-lo`, `doc/controller_lo.md`), which reads the same gain within 0.001 dB at every corner; no figure of it fails, so it is not a pending row. A TEST change within three clocks of the reset release swaps the enables with settle closed but no break cycle (`doc/design_review.rst`, cases 21 and 22, and `doc/failures/reset-handover.md`).

## Use

```
python3 -m pip install -r requirements.txt && make rx_tran
make test
```

The first command installs the Python packages that the measurements, their tests and the datasheet plots import (NumPy, pytest, Matplotlib), and runs the main job, one transient of the whole front end at the typical corner (a -40 dBm tone 1 MHz above a 2.44 GHz LO). It prints nothing until it ends, after about 7 minutes on one core, and then prints the gain, power and image rejection. The mismatch samples of the image-rejection row are left out of it, and the second command runs them. That command runs the measurement tests and then the whole sign-off, about 25 minutes on 8 cores.

The project needs ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys with its slang frontend, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), OpenVAF, make, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Records outside CI

Runs too long for CI are make targets, each with its own configuration beside the benches. They write their run folders under `OUT` (default `build/records`) and use `JOBS` cores (default 3).

| Target | What it runs | Record |
|---|---|---|
| `make twotone` | Whole-front-end transient at typ, slow_hot, slow_cold and fast_cold, tones 1.0 and 1.2 MHz above the LO at -40 and -35 dBm each, and one tone at -35 dBm at slow_hot for the floor, about 4 CPU-hours, 5 us window | `doc/twotone.md` |
| `make twotone-split` | The same two tones on the channel alone and on the switch and LNA alone (quads frozen), with the Gm-input transfer, source impedance, operating point and swings, at typ and slow_hot | `doc/twotone.md` |
| `make compression` | Whole-front-end transient at typ and slow_hot, one tone 1 MHz above the LO at eight levels from -40 to -15 dBm available, then the input 1 dB compression point | `doc/compression.md` |
| `make crossings` | Each block's shortest bench, rx_nf, rx_tran, bias_startup and the headroom bench at the crossings of the specification's ranges | `doc/crossings.md` |
| `make irr_samples` | rx_tran with 8 mismatch samples at slow_hot and at fast_cold, then the worst image rejection | `doc/irr_samples.md` |
| `make controller-lo` | rx_tran with test_control in kit cells and the LO running, at every corner, about 70 minutes a corner | `doc/controller_lo.md` |
| `make opcheck` | Every deck with its analyses replaced by operating points, at the four corners and the six crossings, then again with the resized limiter of `tests/cases/lo_limiter_resized.spice` | `doc/opcheck.md` |

The datasheet's results table and plots are written by `python3 -m karif.datasheet build/signoff/karif` from the folder of a whole sign-off run.

## Layout of the project

| Folder | Holds |
|---|---|
| `xschem/` | One schematic and symbol for each cell, and the xschemrc that adds them to the kit's |
| `spice/` | The top level `karif_rx.spice` and the lumped Q = 10 inductor |
| `layout/` | `channel.tcl` for Magic, the EXTBlock step, the finger merge of the extraction and the PNG renderer |
| `model/` | The Verilog-A model of the whole front end, compiled by OpenVAF in the model bench |
| `rtl/`, `tb/` | test_control and its Icarus testbenches |
| `flow/` | The OpenROAD-flow-scripts configuration of test_control and its one script |
| `benches/` | One ngspice deck for each bench, with its post script |
| `karif/` | The Python measurements |
| `signoff/` | `karif.toml`, the locked limits `karif.limits.toml`, `channel.toml` for the drawn channel, and `pending` |
| `tests/` | pytest known-answer tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The design review table, the channel layout, the records outside CI and the notes on design failures |

Netlists are built from the schematics into `build/`, which is never committed.

## CPU time

`.ci/run` on a clean clone of commit 7146fc9 took 1,322 s (22 min) of wall time on an 8-core machine, inside the 30-minute aim. `signoff run signoff/karif.toml` spent 1,191 s on the rows and 14 s on its three planted faults, which aim at the short s11 and control_bench rows. The twelve rx_tran transients (four corners and the eight mismatch samples of `irr_mismatch`) take about 7 CPU-minutes each, and the model bench 12 to 14 CPU-minutes a corner, 7 of them in its comparison transient, which runs beside the block runs. rx_tran runs at reltol 1e-3, three times faster than at 1e-4, for a gain 0.13 dB lower at typ. An earlier fault aimed at the model bench took 990 s alone (`doc/failures/ci-time.md`).
