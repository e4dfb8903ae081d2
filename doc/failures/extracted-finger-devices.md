# Finger-by-finger devices in the channel extraction

Magic extracts the drawn channel with one MOS instance per gate finger, 507 in all against 39 kit devices in the schematic. Simulated that way, three things went wrong at typ:

- The whole-front-end operating point failed Newton, gmin and source stepping and fell back to a transient op, which the measurements refuse. A nodeset on the bias core and VCM in `benches/frontend_pins.spice`, with more DC iterations, now gets it by gmin stepping, and the bias_startup bench still shows that the core starts on its own.
- The gain from the pin to the Gm input fell from 16.19 to 15.29 dB, and the noise figure rose from 4.89 to 5.32 dB (6.04 to 6.60 dB at slow_hot). A schematic copy with the Gm pair written as 40 single-finger instances read the same loss (14.77 dB), so it comes from the per-finger model, which carries the edge and overlap capacitance of every finger, and not from the wiring (about 50 fF on each Gm gate).
- rx_tran at typ had not finished after 35 minutes, against 5.4 minutes on the schematic, so CI with its 12 transients would have run far past 30 minutes.

We sign off on the extraction with parallel fingers merged back into one kit device each (`layout/merge_fingers.py`, w summed, ng counted, junction areas added, every wiring capacitance kept), which is how the kit's generator describes the same device. signoff checks that this netlist matches the schematic and holds Magic's capacitance. Ld was then retuned on it from 5.5 to 5.1 nH, for 16.79 dB to the Gm input and 4.61 dB of noise figure at typ (runs nf_m53 and nf_m48 of the tuning, extracted channel). The per-finger figures above are the caveat: if the per-finger model is the truer one, the noise figure at slow_hot is about 0.5 dB worse than signed off.
