# Whole-front-end transient too slow with the logic in transistors

Once test_control replaced the mode inverters, rx_tran at typ ran past its 30-minute limit and was stopped with no figure. On main it takes 6.6 minutes. The synthesised controller has 71 kit cells and about 600 PSP transistors, several times the device count of the rest of the front end, and the transient's 10 ps step is set by the LO, so every one of those devices is evaluated at every step. A run of the same deck outside signoff reached 0.37 us in 16 minutes, which is about 65 minutes for the 1.5 us run. The small-signal decks slowed too, because their operating point now takes longer gmin stepping (rx_s11 70 s against 12 s, rx_nf at slow_cold 164 s against 24 s, rx_psrr at slow_cold 250 s against 28 s), with the same figures.

Not fixed yet. The rows of rx_tran stand in the pending list until the transient decks carry a cheaper form of the controller or the limit is raised within the CI budget.
