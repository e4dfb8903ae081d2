# RF tone stored on the coupling caps at the settle release

rx_tran started its tone at time zero, so the tone was already at the baseband gates when the settle switches opened at 0.4 us. Whatever differential voltage the gates held at that instant stayed on the 15 pF coupling caps and decays only with the notch (a time constant of about 34 us), so it sat across the baseband pair for the whole 0.5 to 1.5 us window. The stage then ran unbalanced, and the image rejection at typ read 54.8 dB. Two-tone runs of the same circuit read the IM3 products 2.5 times higher, and the IIP3 4 dB lower, than with the tones started after the release.

Fix: every transient bench starts its RF at 0.42 us, after the release and before the window, as a receiver would see a packet after its settle. rx_tran at typ now reads 93.3 dB of image rejection and 30.04 dB of gain (run rx_tran, typ, schematic). The measurement also refuses a window whose differential dc at the baseband gates exceeds 5% of the gate tone. A tone that starts at sine phase leaves 0.3 to 0.4% behind, so the margin is wide.
