from karif.figures import main, twotone_gate

main(twotone_gate, "twotone_gate.txt")
