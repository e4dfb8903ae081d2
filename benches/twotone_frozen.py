from karif.figures import main, twotone_frozen

main(twotone_frozen, "twotone_frozen.txt")
