from karif.figures import main, rx_psrr


def figures(*tables):
    return rx_psrr([tables[0:3], tables[3:6]])


main(figures, "rx_psrr_rf_state1.txt", "rx_psrr_baseband_state1.txt", "rx_psrr_supply_state1.txt",
     "rx_psrr_rf_state2.txt", "rx_psrr_baseband_state2.txt", "rx_psrr_supply_state2.txt")
print("note: the conversion gain above is 2/pi times the RF and frozen gains, which reads up to 1.75 dB over "
      "the transient conversion gain (ff, 1.08 V, 85 C), so psrr_db can read that much high")
