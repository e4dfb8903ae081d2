from karif.figures import main, twotone_source

main(twotone_source, "twotone_source_state1.txt", "twotone_source_state2.txt")
