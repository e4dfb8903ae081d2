# Receive-mode operating point of rx_isolation at slow_cold

With test_control in `karif_rx`, rx_isolation at slow_cold lost its receive-mode operating point. Test mode, which runs first, still converged, but the receive run failed dynamic gmin, true gmin and source stepping and then the transient op, so the bench gave no figure. The deck set one guess for both runs, with en_test near VDDD and en_rx at 0, which suited only test mode. The mode inverters tolerated that wrong guess. The synthesised logic, whose outputs follow TEST through gates while RST_N is low, did not.

Fix: the guess on the two mode lines follows `test_mode` (en_test at VDDD times test_mode, en_rx at VDDD times its complement), so each run starts from its own mode. A guess on the mode lines of rx_s11 was tried too and made its second operating point fail at typ, so the other decks keep none.
