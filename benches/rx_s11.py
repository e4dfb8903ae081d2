from karif.figures import main, rx_s11

main(lambda *states: rx_s11(states), "rx_s11_state1.txt", "rx_s11_state2.txt")
