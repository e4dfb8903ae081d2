# Conversion gain under 30 dB at slow_hot

The stretch row asks for 30 dB of conversion gain at every corner. The first cut ran from 28.8 dB (slow_hot) to 31.8 dB, because every stage current copied the fixed IREF while every gain is gm times an rppd load.

Attempt 1 fed each stage 60% from a constant-gm core (whose gm follows 1/R of an rppd) and 40% from IREF. The signoff run made under the planted-fault check of the current main (schematic, bench rx_tran) read 30.03 dB at typ, 27.97 dB at slow_hot, 29.35 dB at slow_cold and 31.09 dB at fast_cold, so the spread did not shrink, because the linearity work of the same change (Gm degeneration, the baseband stage at twice the current with half the load) lowered the gain by about 0.5 dB everywhere.

We split slow_hot against typ with the frozen gains of bench rx_nf in the same run. From the pin to the Gm input it loses 0.3 dB (15.89 against 16.19 dB), the frozen channel from the Gm input to the baseband output loses 1.05 dB (18.74 against 19.79 dB), and the gap between the frozen product times 2/pi and the transient grows from 2.0 to 2.7 dB, so the commutation loses 0.7 dB more. The quad sees slower LO edges from the limiters at ss, 1.08 V, 85 C and keeps the least headroom there (see quad-headroom-hot.md).

More gain at every corner is not a cure, since the in-channel IIP3 row is set at the output and the two-tone run keeps about 3 dB of margin at typ. The row stays a missed stretch goal with 27.97 dB at slow_hot. A second attempt would feed the quad a faster edge at slow_hot and scale the mixer current with temperature.

With the channel simulated from its extraction and Ld retuned to 5.1 nH, the CI run on a clean clone read 30.23 dB at typ, 28.07 dB at slow_hot, 29.89 dB at slow_cold and 31.20 dB at fast_cold, the same 3.1 dB spread.

Attempt 2 came with the limiter change that raised the quad's crossing level (`doc/failures/gm-pair-headroom-slow-hot.md`, attempt 5), since the Gm pair no longer drops into triode at each LO crossing at slow_hot. The CI run on a clean clone of commit 7146fc9 read 30.32 dB at typ, 28.72 dB at slow_hot, 30.00 dB at slow_cold and 31.29 dB at fast_cold. slow_hot gained 0.65 dB and the spread between corners fell from 3.13 to 2.57 dB, against the aim of 1.5 dB. The row stays a missed stretch goal with 28.72 dB at slow_hot.
