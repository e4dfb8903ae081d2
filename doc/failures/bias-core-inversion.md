# Constant-gm core that overcorrects in the cold

The first tracking bias fed every stage from a constant-gm core (K = 4, rppd RB). Its current follows 1/RB and rises about as fast as absolute temperature, because its devices sit near weak inversion. The LNA, Gm pair and baseband pair sit in moderate inversion, where holding gm R needs only about T^0.56 over 1/R. At slow_cold the core gave 0.65 of its typical current where the stages needed 0.76, and the LNA and mixer tail mirrors lost a further 15% at their low drain voltages, so the noise figure at slow_cold rose from 4.8 to 6.2 dB (scratch runs of rx_nf on the schematic).

A core device at L = 0.13 um, at the Gm pair's current density, did worse at every ss corner.

Fix: each stage current is 60% from the core and 40% from IREF, summed by two PMOS mirrors on each IB line. The sum follows temperature about as the stages need, and carries 60% of the resistor corner. The conversion gain then spans 30.5 to 32.4 dB over the four corners in the frozen-quad estimate (rx_psrr's product of gains), against 30.7 to 36.4 dB with IREF alone.

The full tracking was not kept because the mixer cannot take it: in weak inversion gm RL is the load's dc drop over n kT/q, so a gm R held at 85 C means a drop that grows with temperature, and the quad leaves saturation.
