# RDEG below the rppd minimum length

The baseband degeneration resistor RDEG was sized 1u x 0.45u on the schematic. Drawn from the kit's generator it failed the kit's DRC (Rppd.a and Rppd.e, a 0.5 um minimum for the poly body and its salicide block), because the schematic had never been drawn.

We redrew it as 1.11u x 0.5u. In the rppd model the body resistance goes as l / (w + 6 nm), so the new size keeps the resistance within 0.2% of the old one and the stage's gain and IIP3 budget stand. The schematic carries the same size, so LVS compares like with like.
