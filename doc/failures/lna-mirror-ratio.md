# LNA current off by 8% from its mirror ratio

A replica diode of one input finger at 125:1 gave 2.7 mA where 2.5 mA was meant. The input device sits at a much higher Vds than the replica (Vds = Vgs), and at L = 0.13 um the drain current still rises with Vds.

Fix: 110:1 at typ. The current still falls to 2.2 mA at slow_hot and 2.0 mA at slow_cold; a replica at matched Vds does not fit in 1.08 V, so that is left for the corner work.
