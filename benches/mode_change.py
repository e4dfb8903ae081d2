from karif.figures import main, mode_change

main(mode_change, "mode_change_low.txt", "mode_change_high.txt")
