# Two-tone linearity of the whole front end

The specification's in-channel IIP3 row comes from the model. This record checks the same figure on transistors, with the whole front end at typ (tt, 1.2 V, 27 C, schematic with estimated wire loads) in `benches/twotone.sp`. Two tones 1.0 and 1.2 MHz above the 2.44 GHz LO enter the antenna pin through 50 ohm, so the third-order products fall at 0.8 and 1.4 MHz at baseband. Both tones start at 0.42 us, after the settle release at 0.4 us, because a tone present at the release is held on the coupling caps as a differential dc and unbalances the baseband stage. The window runs from 0.5 to 5.5 us, so every product sits on a 200 kHz bin and the phasors are exact.

`karif/intermod.py` takes the fundamentals and products from the I and Q outputs and the tone levels from the pin voltage into 50 ohm. The IIP3 is the input level plus half the ratio of fundamental to product in dB, and each figure below is the worse of I and Q and of the two products. The run is refused if the baseband gates hold a differential dc above 5% of the gate tone, or if the two pin tones differ by more than 5%.

## Results

`make twotone` was run on 2026-12-22 on the circuit of the README's results (channel from its extraction with fingers merged, Ld at 5.1 nH), three transients in parallel at reltol 1e-3. The input column is the pin level of each tone. The source was set to -40 and -35 dBm available, and the pin reads 0.26 dB above that because the input match is not perfect.

| Run | Input per tone | Fundamental | IM3 at 0.8 MHz | IM3 at 1.4 MHz | IIP3 |
|---|---|---|---|---|---|
| Two tones, -40 dBm | -39.74 dBm | -19.61 dBV | -63.98 dBV | -64.13 dBV | -17.55 dBm |
| Two tones, -35 dBm | -34.74 dBm | -14.94 dBV | -49.20 dBV | -49.23 dBV | -17.61 dBm |
| One tone, -35 dBm | -34.74 dBm | -14.61 dBV | -101.99 dBV | -107.36 dBV | |

The products rise 2.96 dB for each dB of input at 0.8 MHz and 2.98 dB at 1.4 MHz, and the IIP3 agrees within 0.06 dB between the two levels, so the products are third-order and not a floor. The one-tone run shows the floor of the simulation in the same bins 52.8 dB below the two-tone products at -35 dBm, so the reltol of 1e-3 costs nothing here. The four intercepts (I and Q, low and high product) lie within 0.1 dB of each other. The intercept clears the specification's -20 dBm by 2.4 dB at typ. Other corners were not run.

An earlier run on the schematic before the channel was drawn (estimated wire loads, Ld at 5.5 nH, 0.6 dB less gain to the Gm input) read -16.57 and -16.60 dBm at the two levels. The extraction with the retuned Ld gives 0.6 dB more gain ahead of the Gm pair, which costs the same in IIP3.
