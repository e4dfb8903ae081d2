from karif.figures import main, twotone_swing

main(twotone_swing, "twotone_swing.txt")
