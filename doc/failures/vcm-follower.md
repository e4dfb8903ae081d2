# VCM follower gain and margin

With a plain resistor at its inner node, the flipped voltage follower that makes VCM had a loop gain of only 3.4 and an output resistance near 700 ohm. A 20 uA sink with 100 kohm raised the gain to about 11. The loop then had 26 degrees of margin with the settle switches open, because MF1's gate capacitance sat on the 16 kohm REF node.

Fix: 1 pF on REF and MF1 shrunk to 20u/0.5u, giving 69 degrees at typ (bench vcm_loop).
