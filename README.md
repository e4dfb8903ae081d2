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

The figures below come from `.ci/run` on a clean clone of main on 2026-12-22, which ran `signoff run signoff/channel.toml` (SIGNOFF PASS) and `signoff run signoff/karif.toml` over the four corners of the specification. In every deck the channel is its Magic extraction, with the parallel fingers merged back into kit devices and every wiring capacitance kept (`doc/failures/extracted-finger-devices.md`). The switch, LNA, limiters and bias are schematics. The noise figure is an estimate from `.noise`, as the specification defines it. The model rows were not part of that run.

| Row | Limit | Worst over corners | Where | Status |
|---|---|---|---|---|
| Noise figure at 1 MHz, double sideband (estimate) | at most 7 dB | 5.72 dB (4.61 dB at typ) | slow_hot | met |
| S11, 2.40 to 2.48 GHz | at most -10 dB | -20.0 dB | fast_cold | met |
| Conversion gain at 1 MHz | at least 24 dB | 28.07 dB (30.23 dB at typ) | slow_hot | met |
| Conversion gain, stretch | at least 30 dB | 28.07 dB | slow_hot | missed (stretch) |
| In-channel IIP3, from the model | at least -20 dBm | | | not yet in a CI run; `doc/model.md` |
| DC notch corner, 20 mismatch samples at each corner | 2 to 11 kHz | 3.71 kHz (3.71 to 5.80 kHz) | slow_hot | met |
| Supply ripple rejection at 1 MHz, 8 mismatch samples | at least 35 dB | 51.1 dB | typ | met |
| Supply ripple rejection at 1 MHz, every corner | at least 35 dB | 49.0 dB | slow_cold | met |
| Power | at most 18 mW at typ | 14.6 mW | typ | met |
| Test-mode isolation at 2.45 GHz, stretch | at least 25 dB | 29.8 dB | fast_cold | met (stretch) |
| Image rejection of an upper-sideband tone, typ | at least 25 dB | 85.6 dB | typ | met |
| Image rejection, every corner | at least 25 dB | 85.6 dB | typ | met |
| Image rejection, 8 mismatch samples at typ (own row) | at least 25 dB | 30.5 dB | typ sample 3 | met |
| LO limiter start-up after the supply ramp | at most 100 ns | 20.6 ns | slow_hot | met |
| LO limiter self-bias loop phase margin | at least 45 deg | 81.1 deg | slow_cold | met |
| VCM follower loop phase margin (own row) | at least 45 deg | 76.8 deg | typ | met |
| Bias start-up after the supply ramp (own row) | at most 2000 ns | 1398 ns | slow_cold | met |
| Channel frozen gain, extracted channel alone (own row, `channel.toml`) | at least 16.6 dB | 18.67 dB | slow_hot | met |

The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C), with the resistor and capacitor corners that match. The input switch adds 0.074 to the noise factor at typ and 0.118 at slow_hot (bench rx_nf, figure `switch_noise_factor`).

rx_psrr takes the conversion gain as 2/pi times the LNA's RF gain and the frozen channel gain. That reads up to 1.75 dB above the transient gain (seen at ff, 1.08 V, 85 C), so the rejection figures above may be up to 1.75 dB optimistic until the model's channel transient gives the conversion factor.

The drawn channel is 709.6 by 127.0 um (90,169 um2) with 2,189 fF of extracted wiring. It has zero errors in the kit's KLayout DRC deck and matches its schematic in LVS. Its frozen gain from the Gm gates to the baseband pins reads 19.34, 18.67 and 19.81 dB on the extraction at typ, slow_hot and fast_cold (`signoff/channel.toml`). The floorplan and matching are described in `doc/channel_layout.md`.

Three planted faults guard the work. `tests/faults/control_hold_short.patch` shortens the settle hold of test_control by one cycle, and control_bench catches it (`doc/test_control.md`). `tests/faults/quad_drain_on_mon.patch` moves one quad drain in `layout/channel.tcl`, and the channel gain row catches it on the extraction (about -6 dB). `tests/faults/lna_source_inductor.patch` enters the LNA source inductor ten times too large, and the s11 row catches it at every corner (about -3.5 dB).

The behavioural model and its bench are described in `doc/model.md`, with single-corner runs at typ, slow_hot and fast_cold (model IIP3 -16.50 to -16.73 dBm, gain error 0.32 to 0.53 dB). The model bench costs 9.3 to 11.3 CPU-minutes a corner, most of it in its one whole-front-end transient. `tests/faults/channel_q_bias.patch` wires channel Q to channel I's bias line, and the model_gain row catches it at typ (5.98 dB).

Rows that are not met stand in `signoff/pending` with their reasons, and CI prints that list.

## Use

```
python3 -m pip install -r requirements.txt && make rx_tran
make test
```

The first command installs the two Python packages that the measurements and their tests import, and runs the main job, a transient of the whole front end at the typical corner (a -40 dBm tone 1 MHz above a 2.44 GHz LO). The second runs the measurement tests and then the whole sign-off.

The project needs ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys with its slang frontend, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), make, Python 3.11 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Records outside CI

Runs too long for CI are make targets, each with its own configuration beside the benches. They write their run folders under `OUT` (default `build/records`) and use `JOBS` cores (default 3).

| Target | What it runs | Record |
|---|---|---|
| `make twotone` | Whole-front-end transient at typ, tones 1.0 and 1.2 MHz above the LO at -40 and -35 dBm each, and one tone at -35 dBm for the floor, 5 us window | `doc/twotone.md` |
| `make crossings` | Each block's shortest bench, rx_nf, rx_tran, bias_startup and the headroom bench at the crossings of the specification's ranges | `doc/crossings.md` |
| `make irr_samples` | rx_tran with 8 mismatch samples at slow_hot and at fast_cold, then the worst image rejection | `doc/irr_samples.md` |

## Layout of the project

| Folder | Holds |
|---|---|
| `xschem/` | One schematic and symbol for each cell, and the xschemrc that adds them to the kit's |
| `spice/` | The top level `karif_rx.spice` and the lumped Q = 10 inductor |
| `layout/` | `channel.tcl` for Magic, the EXTBlock step, the finger merge of the extraction and the PNG renderer |
| `rtl/`, `tb/` | test_control and its Icarus testbenches |
| `flow/` | The OpenROAD-flow-scripts configuration of test_control and its one script |
| `benches/` | One ngspice deck for each bench, with its post script |
| `karif/` | The Python measurements |
| `signoff/` | `karif.toml`, the locked limits `karif.limits.toml`, `channel.toml` for the drawn channel, and `pending` |
| `tests/` | pytest known-answer tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The design review table, the channel layout, the records outside CI and the notes on design failures |

Netlists are built from the schematics into `build/`, which is never committed.

## CPU time

One `.ci/run` on a clean clone took 16 min 53 s of wall time and 100.4 CPU-minutes on an 8-core machine (2026-12-22, the run of the results above). Of that, the twelve rx_tran transients (four corners and the eight mismatch samples of `irr_mismatch`) took 87.5 CPU-minutes, 6.6 min at typ and 7.5 min at fast_cold each with the extracted channel. The 80 notch runs took 3.0 min in all, rx_psrr 3.2 min, rx_nf 1.8 min, and every other bench about a minute or less. `signoff/channel.toml` (DRC, LVS, extraction, its gain row and its planted fault) took under a minute. rx_tran runs at reltol 1e-3, three times faster than at 1e-4, for a gain 0.13 dB lower at typ.
