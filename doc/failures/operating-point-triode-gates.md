# Operating point lost at the baseband gates

The frozen whole-front-end decks (rx_s11, rx_nf, rx_psrr, rx_isolation, test_mode, model_rf) each carried `.options rshunt=1e12 gminfactor=3`, and the shared fixture carried a nodeset of ten bias nodes, VCM and the three bias lines. A change of the netlist, such as the resized limiter of `doc/failures/quadrature-mismatch.md`, made some of them fail Newton, dynamic gmin, true gmin and source stepping, and the measurements refuse the transient op that ngspice falls back to.

## What fails

With every aid taken out, rx_s11 failed at slow_hot in its first LO state (run `op1`). With diodes added that hold the bench references IREF and INOTCH within the rails (run `op2`), rx_s11 failed at slow_hot and in its second state at typ, rx_nf at fast_cold in every state, and rx_psrr at typ and slow_hot. Plain Newton from zero fails in every deck and corner, so each operating point is found by dynamic gmin stepping, and the failures are those where gmin stepping stalls. With ngspice's debug output the stall sits at a shunt of 1.29e-8 S (rx_s11, typ, second state) and 1.18e-8 S (slow_cold, second state), where the step is halved until it gives up.

Solving the same deck with a fixed shunt of that size on every node (`.options rshunt=7e7`) converges, and the nodes that then differ most from the final solution are the four baseband gates, at 0.53 V against 0.83 V at typ and 0.64 V against 0.88 V at slow_cold. Every other node lies within a few millivolts of its final value, apart from the baseband stage that those gates drive.

## Why

With the settle switches open, each baseband gate is tied to VCM only by its deep-triode PMOS (0.4u by 21.3u, about 2.3 Mohm). Its gate sits one replica gate-source voltage below VCM, about 0.2 V of overdrive, so once the baseband gate is more than about 0.2 V below VCM the device saturates. It then carries no more than a replica unit does at the same gate voltage, 43 nA (INOTCH over twelve units), whatever its drain voltage. Gmin stepping starts with a shunt of 1e-3 S on every node, which pulls the gates to ground. As the shunt falls to about 1e-8 S, the gates must come back to VCM over a very small change of the shunt, and the default tenfold steps jump over that turn. With the two triode devices of a copy of the deck replaced by 2.3 Mohm resistors, both LO states at slow_cold converge by gmin stepping with no nodeset and no options (run `y_res`), which confirms the cause.

The circuit is right as it is, because the notch needs exactly this device. The bias core, the VCM loop and the bias lines, which the old nodeset guessed, were not the cause. A nodeset of all of them without the gates still failed both LO states at slow_cold and the second at typ (runs `x_s11sc`, `x_psrrsc`, `x_s11typ`).

Plain Newton also fails, with every node going to NaN in the first iterations (reported first at `rf_in`, the first node in the list). Holding the bench references IREF and INOTCH within the rails by diodes (they drive 10 Mohm and 100 Mohm when the chip does not take their current) did not change that, and the diodes were dropped. The NaN source was not found. It does not matter once gmin stepping is able to finish.

## Fix

The shared fixtures `benches/frontend_pins.spice` and `benches/channel_pins.spice` guess the baseband gates at 0.83 V, which is VCM within 50 mV at every corner, and set `gminfactor=3`, so that gmin stepping takes steps three times finer and follows the gates back to VCM. Every deck-level `rshunt` and `gminfactor`, the nodeset of the bias core, VCM and bias lines, and the guess of the settle line in `frontend_frozen.spice` were removed. `make opcheck` runs every deck with its analyses replaced by operating points, at the four corners and the crossings, once as designed and once with the resized limiter in place of the schematic's (`doc/opcheck.md`).
