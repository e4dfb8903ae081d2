# Model gain 1.13 dB above the transistors at typ

The first fit took the conversion factor from one tone 20 MHz above the LO, as the running gain of one channel over 2/pi of its frozen gain at 20 MHz, and the RF gain ahead of the Gm stage from the frozen .ac. The model then read 31.37 dB at typ against 30.24 dB from its own whole-front-end transient, and `model_gain` missed its 1 dB (run `typ1`, extracted channel).

Two things were wrong. The running channel has its pole higher than the frozen one (about 15.6 against 14.5 MHz at typ), so the factor grows with the offset: 0.866 at 10 MHz, 0.893 at 20 MHz and 0.915 at 40 MHz, which does not cancel the pole as assumed. The RF gain also falls when the quads run, because each channel's RF input admittance and its C2 divider change. The transient showed 16.05 dB from the pin to the Gm input while the frozen .ac read 16.58 dB.

Fix: the channel transient carries two tones, 10 and 25 MHz above the LO, and the fit solves for the factor at low offset and the running pole together. The 40 MHz factor predicted this way (0.913) matched a separate run (0.915). The same transient gives the channel's running RF input admittance and Gm divider, and the fit loads the LNA output (its impedance from .ac) with the change for both channels. The model now reads 30.67 dB at typ and the error is 0.44 dB. About 0.24 dB of it is RF gain that the LNA loading estimate still misses.
