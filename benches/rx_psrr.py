from karif.figures import main, rx_psrr


def figures(*tables):
    return rx_psrr([tables[0:3], tables[3:6]])


main(figures, "rx_psrr_rf_state1.txt", "rx_psrr_baseband_state1.txt", "rx_psrr_supply_state1.txt",
     "rx_psrr_rf_state2.txt", "rx_psrr_baseband_state2.txt", "rx_psrr_supply_state2.txt")
