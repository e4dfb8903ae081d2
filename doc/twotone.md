# Two-tone linearity of the whole front end

The specification's in-channel IIP3 row comes from the model. This record checks the same figure on transistors, with the whole front end at typ (tt, 1.2 V, 27 C, schematic with estimated wire loads) in `benches/twotone.sp`. Two tones 1.0 and 1.2 MHz above the 2.44 GHz LO enter the antenna pin through 50 ohm, so the third-order products fall at 0.8 and 1.4 MHz at baseband. Both tones start at 0.42 us, after the settle release at 0.4 us, because a tone present at the release is held on the coupling caps as a differential dc and unbalances the baseband stage. The window runs from 0.5 to 5.5 us, so every product sits on a 200 kHz bin and the phasors are exact.

`karif/intermod.py` takes the fundamentals and products from the I and Q outputs and the tone levels from the pin voltage into 50 ohm. The IIP3 is the input level plus half the ratio of fundamental to product in dB, and each figure below is the worse of I and Q and of the two products. The run is refused if the baseband gates hold a differential dc above 5% of the gate tone, or if the two pin tones differ by more than 5%.

## Results

Run `make twotone` on this commit's circuit, three transients in parallel at reltol 1e-3, about 24 minutes each. The input column is the pin level of each tone. The source was set to -40 and -35 dBm available, and the pin reads 0.31 dB above that because the input match is not perfect.

| Run | Input per tone | Fundamental | IM3 at 0.8 MHz | IM3 at 1.4 MHz | IIP3 |
|---|---|---|---|---|---|
| Two tones, -40 dBm | -39.69 dBm | -19.73 dBV | -65.96 dBV | -66.05 dBV | -16.57 dBm |
| Two tones, -35 dBm | -34.69 dBm | -15.00 dBV | -51.17 dBV | -51.21 dBV | -16.60 dBm |
| One tone, -35 dBm | -34.69 dBm | -14.74 dBV | -102.32 dBV | -106.67 dBV | |

The products rise 2.96 dB for each dB of input at 0.8 MHz and 2.97 dB at 1.4 MHz, and the IIP3 agrees within 0.03 dB between the two levels, so the products are third-order and not a floor. The one-tone run shows the floor of the simulation in the same bins at 51 dB below the two-tone products at -35 dBm, so the reltol of 1e-3 costs nothing here. The four intercepts (I and Q, low and high product) lie within 0.1 dB of each other.

Referred to the available power instead of the pin voltage, the intercept is -16.9 dBm at both levels. Either way it clears the specification's -20 dBm by more than 3 dB at typ. Other corners were not run. The hand cascade of the plan review puts fast_cold about 2 dB below typ, still about 1 dB clear, which the model row must confirm.
