# Stale copies of the notch load in the VCM loop bench

The VCM loop bench loaded VCM with hand copies of each channel's replica, triode and settle devices and of the mixer references. Its self-check compared only the copy of MF2 with the cell, and the other copies still had the notch's first-cut sizes (0.6u/31u where the cell has 0.4u/21.3u) until they were corrected by hand when the settle switch grew.

Fix: the bench now opens the loop inside the whole front end (`karif_rx` with the shared pin fixture and the frozen quad), so VCM carries both channels' notch devices, wells and wire loads as built, and the bias lines carry the real LNA and mixer references. Only the two copies of MF2 that the injection needs remain, and the self-check still compares them with the cell. The margin is 76.6 degrees at typ (76.5 with the copies) and 77.7 degrees at fast_cold (run vcm_loop, schematic).
