from karif.figures import main, notch_corner

main(lambda *states: notch_corner(states), "notch_ac_state1.txt", "notch_ac_state2.txt")
