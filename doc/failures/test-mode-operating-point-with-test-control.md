# Test-mode bench operating point with test_control

With the mode inverters, `test_mode` found both operating points at every corner with the aids of `rx_isolation` (rshunt, finer gmin steps and a nodeset of the mode lines at their test-mode levels). Once test_control replaced the inverters, the test-mode operating point at fast_cold and the receive-mode one at slow_cold failed dynamic gmin, true gmin and source stepping, and the transient op that followed stopped with a time step too small.

Fix: the nodeset of en_test and en_rx follows `test_mode` (VDDD and 0 in test mode, the reverse in receive mode), as `rx_isolation` does with test_control. Both operating points then converged at fast_cold and slow_cold (runs tml2_fast_cold and tml2_slow_cold). typ and slow_hot had converged with the earlier guess and were not rerun with the new one. Each now takes two to three CPU-minutes of gmin stepping instead of seconds.

The mode-line guess was later removed, together with the other guesses and step sizes of the shared fixtures, once the random current test on RDEG was found to be the cause (`doc/failures/operating-point-triode-gates.md`). test_mode converges without it at the four sign-off corners and at the crossings where it had failed.
