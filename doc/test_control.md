# test_control

test_control sequences the mode lines of the front end. It takes TEST from the pins through a two-flop synchroniser on CLK (44 MHz, 22.727 ns) and turns every change of the synchronised mode into one break-before-make sequence, with the notch settle switches closed around it. It runs on VDDD. The RTL is `rtl/test_control.sv`, and the netlist in `karif_rx` is its synthesis in kit cells (71 cells, 15 of them flip-flops).

## Ports

| Port | Direction | Description |
|---|---|---|
| TEST | input | Mode select, asynchronous, high for test mode |
| SETTLE | input | Settle request from the baseband processor, ORed into `settle` |
| CLK | input | 44 MHz clock |
| RST_N | input | Reset, low active, asynchronous |
| en_rx | output | Receive enable (switch series device, mixer transmission gates) |
| en_test | output | Test enable (shunt termination, test gates from TBUS) |
| settle | output | Closes the settle switches of both notches |

In the SPICE subcircuit the outputs are `EN_RX`, `EN_TEST` and `SETTLE_OUT`, followed by `VDDD` and `VSS`. SPICE ignores the case of node names, so the settle output can't share the name of the SETTLE pin, and the line to the channels is `settle_sw` in `karif_rx`.

## Mode sequence

A change of TEST reaches the sequencer two edges after it is sampled. At the edge where the synchronised mode differs from the applied one (edge N below), settle closes. Then the old enable drops, both enables stay low for one cycle, the new enable rises, and settle holds for 16 more cycles (0.36 us).

| After edge | en_rx (receive to test) | en_test | settle |
|---|---|---|---|
| N - 1 | 1 | 0 | SETTLE |
| N | 1 | 0 | 1 |
| N + 1 | 0 | 0 | 1 |
| N + 2 | 0 | 1 | 1 |
| N + 17 | 0 | 1 | 1 |
| N + 18 | 0 | 1 | SETTLE |

A sequence always runs to its end. If TEST moves again while it runs, the next sequence starts at the first edge after it, so a TEST pulse shorter than the sequence still gives a full visit to the other mode and back, with no overlap of the enables. The SETTLE pin is ORed in without a register, so it closes the switches at any time.

## Reset

While RST_N is low the outputs follow the pins through gates (en_test = TEST, en_rx = not TEST, settle = SETTLE), so the .op, .ac and .noise decks, which hold RST_N low and have no clock, see a defined mode and open settle switches. Every flip-flop is reset by RST_N, so its state is defined at the operating point too.

At release a three-flop chain counts the edges. The pin-derived enables stay on the outputs until the third edge, when the registers take over with the synchronised level of TEST, so a level held through reset gives no sequence and no glitch. The settle hold starts at release and ends at the 16th rising edge after it, because the hold counter starts three short to cover the chain. In the transient decks RST_N releases at 20 ns, so the hold ends at about 369 ns, before the SETTLE pin falls at 0.4 us. If TEST moves within two cycles of release, the outputs can follow the pin and then return to the sampled level before the first sequence, which is allowed because the front end is not in use then.

## Verification

`control_bench` (`python3 -m karif.logic_bench`) runs two Icarus testbenches, each on the RTL and on the synthesised netlist with the kit's Verilog cell models, and prints the sums as `failures` and `unknown_outputs`.

- `tb/test_control_tb.sv` compares the outputs with a reference model at every mid-cycle and after every pin change. The model is an event schedule by edge number since release, written apart from the RTL. The bench runs directed cases (both mode changes, a short TEST pulse, SETTLE during a change, reset during a sequence and during the hold, reset with TEST low and high with no enable movement allowed) and then 400 random pin changes with random resets (seed 20261222). It also counts any instant with both enables high.
- `tb/test_control_reset_tb.sv` counts any X or Z on the outputs in reset without a clock, in reset with a clock, after release with TEST low and high, and through 200 random pin changes.

The planted fault `tests/faults/control_hold_short.patch` reloads the hold with one cycle less, and control_bench reports 95 failures on each level.

## Synthesis and the flow

`make netlists` runs the synthesis step of OpenROAD-flow-scripts with `flow/config.mk`, so the netlist in the decks is the one the flow places, and `karif/gates.py` writes it as a subcircuit of the kit's standard-cell SPICE views. signoff supplies those views to every deck that holds `karif_rx`.

`flow/run.sh` runs the stock flow (platform ihp-sg13g2) into a run folder outside the repository, `$SIGNOFF_DIR` under signoff, with NUM_CORES=2 unless set. It then loads the final database in OpenROAD once for each corner, with only that corner's Liberty, the extracted SPEF and a 5% derate (late 1.05, early 0.95), and prints the worst setup and hold slack. The routing violations are the last count of the detailed router. The flow repairs both corners (CORNERS = slow fast) with a 0.1 ns hold margin. TEST, SETTLE, RST_N and the outputs are false paths, because every one of them is asynchronous to CLK.

## Results

| Figure | Value | Run |
|---|---|---|
| failures (RTL and gates, 2 x 5654 checks) | 0 | `signoff sim signoff/karif.toml control_bench`, 1 s |
| unknown_outputs (RTL and gates) | 0 | same run |
| violations | 0 | `signoff sim signoff/karif.toml control_flow`, 56 s on 2 cores |
| setup_slack_slow_ns | 19.78 | same run |
| hold_slack_slow_ns | 0.561 | same run |
| setup_slack_fast_ns | 21.36 | same run |
| hold_slack_fast_ns | 0.116 | same run |

The placed block is 1765 um2 of cells in a 90 by 90 um core. A transistor run of the synthesised netlist alone at typ (ngspice, 100 fF on each output, RST_N released at 20 ns, SETTLE low) showed no movement of the enables at release with TEST low or high (under 10 mV), settle opening at 370 ns, and a mode change at 600 ns dropping the old enable at 687 ns and raising the new one at 710 ns. That run is not part of CI.

## Cost in the decks

The controller is about 600 PSP transistors, several times the device count of the rest of the front end. The small-signal figures are unchanged against the mode inverters (rx_s11 -23.97 dB at typ and -24.06 dB at slow_cold, rx_nf 4.61 and 4.93 dB, rx_psrr 51.44 and 49.01 dB, rx_isolation 30.56 and 31.18 dB, all equal to the inverter runs within 0.02 dB), but their operating points take several times longer. rx_tran at typ no longer finishes within its 30 minutes, so its figures are open (see the failure note on the transient cost).
