# Operating point lost at the baseband gates

The frozen whole-front-end decks (rx_s11, rx_nf, rx_psrr, rx_isolation, test_mode, model_rf and mode_change) each carried `.options rshunt=1e12 gminfactor=3`, and the shared fixture carried a nodeset of ten bias nodes, VCM and the three bias lines. A change of the netlist, such as the resized limiter of `doc/failures/quadrature-mismatch.md`, made some of them fail Newton, dynamic gmin, true gmin and source stepping, and the measurements refuse the transient op that ngspice falls back to.

## What fails

With every aid taken out, rx_s11 failed at slow_hot in its first LO state (run `op1`). With diodes added that hold the bench references IREF and INOTCH within the rails (run `op2`), rx_s11 failed at slow_hot and in its second state at typ, rx_nf at fast_cold in every state, and rx_psrr at typ and slow_hot. Plain Newton from zero fails in every deck and corner, so each operating point is found by dynamic gmin stepping, and the failures are those where gmin stepping stalls. With ngspice's debug output the stall sits at a shunt of 1.29e-8 S (rx_s11, typ, second state), 1.18e-8 S (slow_cold, second state) and 1.31e-8 S (mode_change, slow_hot), where the step is cut until it gives up.

Solving the same deck with a fixed shunt of that size on every node (`.options rshunt=7e7`) converges, and the nodes that then differ most from the final solution are the four baseband gates, at 0.53 V against 0.83 V at typ and 0.64 V against 0.88 V at slow_cold. Every other node lies within a few millivolts of its final value, apart from the baseband stage that those gates drive.

## Why

With the settle switches open, each baseband gate is tied to VCM only by its deep-triode PMOS (0.4u by 21.3u, about 2.3 Mohm). Its gate sits one replica gate-source voltage below VCM, about 0.2 V of overdrive, so once the baseband gate is more than about 0.2 V below VCM the device saturates. It then carries no more than a replica unit does at the same gate voltage, 43 nA (INOTCH over twelve units), whatever its drain voltage. Gmin stepping starts with a shunt of 1e-3 S on every node, which pulls the gates to ground. As the shunt falls to about 1e-8 S, the gates must come back to VCM over a very small change of the shunt, and the default tenfold steps, cut down by ngspice when they fail, do not find the way. With the two triode devices of a copy of the deck replaced by 2.3 Mohm resistors, both LO states at slow_cold converge by gmin stepping with no nodeset and no options (run `y_res`), which confirms the cause.

The circuit is right as it is, because the notch needs exactly this device. The bias core, the VCM loop and the bias lines, which the old nodeset guessed, were not the cause. A nodeset of all of them without the gates still failed both LO states at slow_cold and the second at typ (runs `x_s11sc`, `x_psrrsc`, `x_s11typ`).

With test_control in kit cells a second kind of node appears. Each flop has nodes between two series transistors that are both off while RST_N is low (the reset stacks), held only by junction leakage. Those decks failed at some corners with the gate guess and the finer steps alone (mode_change at every corner, rx_isolation and test_mode at typ, run `opc_main2`).

Plain Newton also fails, with every node going to NaN in the first iterations (reported first at `rf_in`, the first node in the list). Holding the bench references IREF and INOTCH within the rails by diodes (they drive 10 Mohm and 100 Mohm when the chip does not take their current) did not change that, and the diodes were dropped. The NaN source was not found. Source stepping failed at once wherever it was tried alone (runs `n_src`, `n_src_s11`), so it cannot stand in for gmin stepping.

## Fix

The aids now sit at the causes, in the shared fixtures and in the two decks whose figures do not depend on the notch:

| Where | Aid | Reason |
|---|---|---|
| `frontend_pins.spice`, `channel_pins.spice` | Baseband gates guessed at 0.83 V | VCM within 50 mV at every corner |
| `frontend_pins.spice`, `channel_pins.spice` | `gminfactor=3` | Gmin falls threefold a step, fine enough for the gates' return |
| `frontend_pins.spice` | Mode lines guessed where RST_N low puts them | Gmin stepping through test_control's kit cells failed without it |
| `frontend_pins.spice`, kit-cell view only | `rshunt=1e12`, `gminfactor=2` | 1 Tohm gives the reset-stack nodes a path and moves a baseband gate by microvolts; threefold steps lost test_mode's receive-mode operating point at typ (run `opc_i`) |
| `rx_isolation.sp` | Settle switches closed | Isolation is read at the LNA output, ahead of the notch |
| `rx_s11.sp` | Settle switches closed | S11 is read at the antenna pin, ahead of the notch; with the LNA replica slip planted, the operating point at slow_cold failed without it (CI run of commit 13e9b75), and S11 moves by under 0.005 dB |
| `mode_change.sp` | SETTLE high until 0.1 us | test_control holds settle closed from the reset release to 369 ns anyway, so the transient after 20 ns is unchanged |
| `signoff/karif.toml` | `itl1=3000 itl6=1000` | Iteration limits for the extracted channels, from `doc/failures/operating-point-fallback.md` |

Every deck-level `rshunt` and `gminfactor`, the nodeset of the bias core, VCM and bias lines, and the guess of the settle line in `frontend_frozen.spice` were removed. The step sizes were chosen by trial: with `gminfactor=1.5` everywhere rx_nf lost its first operating point at slow_cold and rx_isolation and mode_change lost theirs at typ and slow_hot (run `opc_g15`), and with `gminfactor=2` and the 1 Tohm path everywhere mode_change lost its first at slow_hot (run `opc_f3`). Gmin stepping stays sensitive to small changes of the netlist, so a netlist change must pass `make opcheck` before it is taken (`doc/opcheck.md`).
