# VCM follower out of saturation at 1.32 V

In the flipped voltage follower that makes VCM, MF1's drain is MF2's gate, so it sits at VDD minus Vsg of MF2 and follows the supply, while VCM does not. At fast_cold (1.32 V) MF1 was 71 mV into triode, and resizing MF1 alone cannot cure it.

Fix: MF2 shrunk from 16u to 8u (Vsg 0.71 V at fast_cold), so its gate sits lower at high supply, and the follower sink MN2 moved to L = 1 um with the IREF diodes MN0 and MN1, so its saturation voltage falls from 0.27 to 0.17 V and it stays saturated with FB low at 1.08 V. MF1 keeps 58 mV at fast_cold and MN2 at least 116 mV at every corner and crossing (scratch headroom runs on the schematic).

MF2, the pass device, runs in triode at 1.08 V (0.21 V across it against 0.28 to 0.35 V of saturation voltage), since VCM sits within 0.25 V of the low supply. The loop still regulates: bench vcm_loop reads 76 to 89 degrees of margin and a dc loop gain of 3.4 (slow_hot) to 6.7 (fast_cold), against about 11 before.
