# Whole-front-end transient too slow with the logic in transistors

Once test_control replaced the mode inverters, rx_tran at typ ran past its 30-minute limit and was stopped with no figure. Before, it took 6.6 minutes. The synthesised controller has 71 kit cells and about 600 PSP transistors, several times the device count of the rest of the front end, and the transient's 10 ps step is set by the LO, so every one of those devices is evaluated at every step. A run of the same deck outside signoff reached 0.37 us in 16 minutes, which is about 65 minutes for the 1.5 us run. The controller alone, with no LO, took 98 s for 100 ns at a 10 ps step (ngspice's rusage, 4.6 ms an iteration, almost all of it in device evaluation), so bypass and the solver are no help. The small-signal decks slowed too, because their operating point takes longer gmin stepping (rx_s11 70 s against 12 s, rx_nf at slow_cold 164 s against 24 s, rx_psrr at slow_cold 250 s against 28 s), with the same figures.

Twelve rx_tran runs and four model comparisons at an hour each do not fit a CI run of 30 minutes on 8 cores, so `karif_rx` now has two views of the controller, chosen by the parameter `control_view` that every deck sets:

- `control_view=1`: test_control as its synthesised kit cells. rx_isolation, test_mode and mode_change use it, because they select or change the mode.
- `control_view=0`: five inverters give en_rx = not TEST, en_test = TEST and settle = SETTLE, which are the controller's own lines in receive mode once its hold after reset has ended. The decks that stay in receive mode use it (rx_tran, rx_s11, rx_nf, rx_psrr, vcm_loop, bias_startup, the model's decks and the records outside CI).

In rx_tran the two views give the same lines: RST_N releases at 20 ns, the controller's hold ends at 369 ns and SETTLE releases at 0.4 us. The controller's runs on the kit cells at typ and slow_cold read the same s11, noise figure, supply rejection and isolation as the stand-in within 0.02 dB. The mode-change bench, which needs the logic acting in the transient, runs with the LO quad frozen, so its time step follows the clock edges and not the LO (mode-change-transient-time.md).

A co-simulation of the same gate netlist in Icarus through d_cosim was tried for the transient decks. The bridges gave 0 V on every output at the operating point, and after the first mode change the clock no longer reached the Verilog side, so it was dropped.
