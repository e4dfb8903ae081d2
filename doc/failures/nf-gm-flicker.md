# Noise figure over 7 dB from Gm-pair flicker

With the quad frozen, the noise of the Gm pair at 1 MHz reaches the baseband at the frozen gain, its flicker included. The first-cut pair (64u/0.13u) put 5.3 nV/rtHz of flicker at the Gm input, and rx_nf read 9.54 dB at typ against the 7 dB row.

In this kit the product of flicker noise power and gate capacitance is nearly fixed for an NMOS at any width, finger count or bias, and L = 0.13 um was the best length (0.15, 0.18 and 0.25 um were all worse). A quieter pair therefore always means more gate capacitance, which loses signal against C2.

Attempts at typ, bench rx_nf, schematic:

1. Gm pair 240u/0.13u, C2 0.6 pF, gate-bias resistors 3.0 kohm, wider series gates in the notch, baseband pair 160u/0.4u: 7.06 dB, 3.12 nV/rtHz at the Gm input.
2. C2 0.72 pF with the gate-bias resistors at 2.5 kohm, which keeps the high-pass at 88 MHz: 6.83 dB, met at typ.

At slow_hot the same sizes read 8.18 dB in a channel-level run, so the row is still open at that corner. A larger cut needs a lower-flicker Gm input, such as a PMOS Gm stage, which changes the topology.

3. C2 from 0.72 to 3 pF with the gate-bias resistors at 610 ohm (the high-pass stays at 87 MHz and the two resistors become part of the LNA load), the LNA load raised to keep 16 dB, Ld retuned to 5.5 nH, and the Gm pair widened to 320u. The gain from the pin to the Gm input went from 12.9 to 14.9 dB, and rx_nf read 4.95 dB at typ and 6.11 dB at slow_hot. At the crossing ss, 1.08 V, 85 C with the resistors at bcs it read 6.57 dB.
4. With the Gm pair degenerated for linearity (35 ohm between split tails) and the LNA load at 175 ohm, bench rx_nf (signoff sim, schematic) read 4.89 dB at typ, 6.04 dB at slow_hot, 5.26 dB at slow_cold and 4.08 dB at fast_cold, so the row is met at every corner with 0.96 dB to spare.
