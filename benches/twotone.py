from karif.figures import main, twotone

main(twotone, "twotone.txt")
