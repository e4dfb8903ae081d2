# Karif

Karif is the receive front end of a 2.4 GHz IEEE 802.11 direct-sequence WLAN radio, on IHP SG13G2 lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It takes the antenna pin to differential I and Q baseband by direct conversion. Behind each mixer sits a dc notch whose resistor is a deep-triode PMOS, with its on-resistance set by a saturated replica (B. Razavi, CMOS RF Receiver Design for Wireless LAN Applications, Section III.B). That puts the corner near 5 kHz, below a thousandth of the 11 MHz chip rate, without a megohm poly resistor. A test mode parks the antenna pin on 50 ohm and lets a production tester drive the notch inputs.

```
 RF_IN --+-- series NMOS -- Cdc -- Lg --+-- lna (cascode, Ls) -- Ld, 93 ohm to VDD
         |                               |
         +-- shunt NMOS -- rppd to VSS   +-- LNA_OUT --+-- channel I: C2, Gilbert mixer, notch, baseband_amp --> BB_IP, BB_IN
                                                       +-- channel Q: C2, Gilbert mixer, notch, baseband_amp --> BB_QP, BB_QN
 LO_IP, LO_IN --> lo_limiter x2 --> quad of channel I
 LO_QP, LO_QN --> lo_limiter x2 --> quad of channel Q
 TBUS_P, TBUS_N --> test gates at both notch inputs of each channel
 IREF --> bias (mirrors, VCM)                INOTCH --> notch replicas of both channels
 TEST, SETTLE --> mode inverters (stand-in for test_control) --> en_rx, en_test, settle
```

## Results

The figures below come from `.ci/run` on a clean clone of main on 2026-12-22, which ran `signoff run signoff/karif.toml` over the four corners of the specification and ended in SIGNOFF OPEN. Every figure is from the schematic, with estimated wire loads. No block is drawn yet, so nothing is from an extracted layout, and the model does not exist yet. The noise figure is an estimate from `.noise`, as the specification defines it.

| Row | Limit | Worst over corners | Where | Status |
|---|---|---|---|---|
| Noise figure at 1 MHz, double sideband (estimate) | at most 7 dB | 7.98 dB (6.83 dB at typ) | slow_hot | missed, pending |
| S11, 2.40 to 2.48 GHz | at most -10 dB | -21.1 dB | fast_cold | met |
| Conversion gain at 1 MHz | at least 24 dB | 28.8 dB (30.5 dB at typ) | slow_hot | met |
| Conversion gain, stretch | at least 30 dB | 28.8 dB | slow_hot | missed (stretch) |
| In-channel IIP3, from the model | at least -20 dBm | | | model not built, pending |
| DC notch corner, 20 mismatch samples at each corner | 2 to 11 kHz | 3.74 kHz (3.74 to 5.86 kHz) | slow_hot | met on the schematic; layout pending |
| Supply ripple rejection at 1 MHz, 8 mismatch samples | at least 35 dB | 42.3 dB | typ | met on the schematic; layout pending |
| Supply ripple rejection at 1 MHz, every corner | at least 35 dB | 40.4 dB | slow_cold | met on the schematic; layout pending |
| Power | at most 18 mW at typ | 12.9 mW | typ | met |
| Test-mode isolation at 2.45 GHz, stretch | at least 25 dB | 29.7 dB | fast_cold | met (stretch) |
| Image rejection of an upper-sideband tone, typ | at least 25 dB | 54.8 dB | typ | met |
| Image rejection, every corner | at least 25 dB | 45.3 dB | fast_cold | met |
| LO limiter start-up after the supply ramp | at most 100 ns | 20.6 ns | slow_hot | met |
| LO limiter self-bias loop phase margin | at least 45 deg | 81.1 deg | slow_cold | met |
| VCM follower loop phase margin (own row) | at least 45 deg | 59.9 deg | slow_cold | met |
| Model against transistors, conversion gain | at most 1 dB | | | model not built, pending |
| test_control bench, reset test, flow and slack (six rows) | | | | not built, pending |

The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C), with the resistor and capacitor corners that match. The input switch adds 0.073 to the noise factor at typ and 0.118 at slow_hot (bench rx_nf, figure `switch_noise_factor`), and the switch and LNA together, up to the Gm input, give 2.35 dB at typ.

Rows that are not met stand in `signoff/pending` with their reasons, and CI prints that list.

## Use

```
python3 -m pip install -r requirements.txt && make rx_tran
make test
```

The first command installs the two Python packages that the measurements and their tests import, and runs the main job, a transient of the whole front end at the typical corner (a -40 dBm tone 1 MHz above a 2.44 GHz LO). The second runs the measurement tests and then the whole sign-off.

The project needs ngspice, xschem, make, Python 3.11 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Records outside CI

Runs too long for CI are make targets, each with its own configuration beside the benches. They write their run folders under `OUT` (default `build/records`) and use `JOBS` cores (default 3).

| Target | What it runs | Record |
|---|---|---|
| `make twotone` | Whole-front-end transient at typ, tones 1.0 and 1.2 MHz above the LO at -40 and -35 dBm each, and one tone at -35 dBm for the floor, 5 us window | `doc/twotone.md` |
| `make crossings` | Each block's shortest bench, rx_nf, rx_tran, bias_startup and the headroom bench at the crossings of the specification's ranges | `doc/crossings.md` |
| `make irr_samples` | rx_tran with 8 mismatch samples at slow_hot and at fast_cold, then the worst image rejection | not run yet |

## Layout of the project

| Folder | Holds |
|---|---|
| `xschem/` | One schematic and symbol for each cell, and the xschemrc that adds them to the kit's |
| `spice/` | The top level `karif_rx.spice` and the lumped Q = 10 inductor |
| `benches/` | One ngspice deck for each bench, with its post script |
| `karif/` | The Python measurements |
| `signoff/` | `karif.toml`, the locked limits `karif.limits.toml`, and `pending` |
| `tests/` | pytest known-answer tests, with their inputs in `tests/cases/` |
| `doc/` | The design review table and the notes on design failures |

Netlists are built from the schematics into `build/`, which is never committed.

## CPU time

One `.ci/run` on a clean clone took 8 min 9 s of wall time and 26.4 CPU-minutes on an 8-core machine (2026-12-22). Of that, the four rx_tran transients took 23.8 CPU-minutes: 5.4 min at typ, 5.3 min at slow_hot and slow_cold, and 7.9 min at fast_cold. The 20-sample notch runs at four corners took 0.6 min in all, and every other bench less than a minute. On two cores the same run should take about 14 minutes. rx_tran runs at reltol 1e-3, three times faster than at 1e-4, for a gain 0.13 dB lower at typ.
