# Stale copies of the notch load in the VCM loop bench

The VCM loop bench loads VCM with copies of each channel's replica, triode and settle devices. Its self-check compares only the copy of MF2 with the cell, and the other copies still had the notch's first-cut sizes (0.6u/31u where the cell has 0.4u/21.3u).

Fix: the copies were corrected when the settle switch grew. Their effect on the margin is under a degree, but they must follow the notch by hand.
