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

The figures below come from one `signoff run signoff/karif.toml` of the whole project (the CI run of this revision), at the four corners of the specification. Every figure is from the schematic, with estimated wire loads. No block is drawn yet, so nothing is from an extracted layout, and the model does not exist yet. The noise figure is an estimate from `.noise`, as the specification defines it.

RESULTS_TABLE

Rows that are not met stand in `signoff/pending` with their reasons, and CI prints that list.

## Use

```
python3 -m pip install -r requirements.txt && make rx_tran
make test
```

The first command installs the two Python packages that the measurements and their tests import, and runs the main job, a transient of the whole front end at the typical corner (a -40 dBm tone 1 MHz above a 2.44 GHz LO). The second runs the measurement tests and then the whole sign-off.

The project needs ngspice, xschem, make, Python 3.11 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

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

CPU_TIME
