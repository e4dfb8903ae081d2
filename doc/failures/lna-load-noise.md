# LNA load noise at a capped gain

The LNA's gain from the pin is held near 16 dB, because in-channel linearity is set at the output. A plain Q = 10 tank of a few nH then gave either too much gain or too much noise, since a load resistance Rp adds Rp / (50 ohm x Av^2) to the noise factor, with Av the gain from the source EMF (about 3.15).

Fix: the input stage runs at full transconductance with its own Cgs setting the match, and a 93 ohm rppd across Ld sets the gain. The switch and LNA noise figure went from about 2.46 dB to 2.25 dB at typ.
