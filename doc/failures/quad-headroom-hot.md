# Quad out of saturation at the hot fast crossings

The quad's gates swing to VDD, so the drains of the Gm pair sit at VDD minus the quad's Vgs, and the quad's own drain-source voltage is its Vgs minus the load's dc drop, whatever the supply. At 85 C the threshold falls and the tracking bias raises the current, so at ff, 1.08 V, 85 C with the resistors at bcs, and at ff, 1.32 V, 85 C with them at wcs, the conducting quad devices sit 61 and 140 mV into triode (headroom bench in `make crossings`, frozen quad). The four corners keep at least 38 mV.

Not mended yet. A smaller load drop costs mixer gain that the baseband stage would have to make up, at a cost in in-channel linearity, and a narrower quad moves the Gm pair toward triode at slow_cold. The gain and noise rows still hold at both crossings.
