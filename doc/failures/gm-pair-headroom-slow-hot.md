# Gm pair at the edge of triode at slow_hot

The quad's gates swing to VDD, so the Gm pair's drains sit at VDD less the quad's Vgs, and a lower supply is taken from the Gm pair and its tail alone. At slow_hot (ss, 1.08 V, 85 C) the frozen operating point leaves the Gm pair 42 mV and its tail 53 mV above saturation, against 149 and 102 mV at typ (run `split_op`, schematic). With the LO running the quad's common source dips at every crossing, and the Gm pair's drain-source voltage has a median of 148 mV against a Vdsat of 146 mV and falls to 39 mV (run `split_swing`, extracted channel). The channel alone then reads -19.38 dBm of in-channel IIP3 referred to the pin at -40 dBm per tone, 2.2 dB below typ, with an IM3 slope of 2.86, and the whole front end reads -19.99 dBm. That meets the specification's -20 dBm only just and misses the project's aim of -18 dBm. The switch and LNA sit at least 11 dB higher and are not the cause (`doc/twotone.md`, "Where the products come from").

Not mended yet. A quad of twice the width raises the common source by the overdrive it saves. On a renamed copy of the extracted channel it read -18.59 dBm against -19.26 dBm at the -35 dBm level at slow_hot, with 0.49 dB more channel gain (run `split_trial_slow_hot`), and cost typ 0.31 dB (run `split_trial_typ`). The limiters would have to double their output stage and first buffer with it. The remaining 0.8 dB or more to the aim needs a tail with a lower Vdsat, so that the Gm bias can come down by 30 to 40 mV, and that was not simulated.
