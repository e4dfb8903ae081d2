# Extra gate-source capacitance in the LNA

To cut the loss of Lg (13 ohm of series resistance at Q = 10), a MIM across the input device's gate and source was tried, with Lg and Ls retuned to the larger capacitance. The noise figure at typ rose from 4.95 to 6.5 dB (0.47 pF) and 8.0 dB (0.94 pF), and S11 fell to -13 dB, because the input network's voltage gain fell with its Q faster than the inductor loss did (scratch runs of rx_nf and rx_s11).

Kept as it was: the input device's own Cgs sets the match.
