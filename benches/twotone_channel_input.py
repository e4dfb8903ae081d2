from karif.figures import main, twotone_channel_input

main(twotone_channel_input, "twotone_channel_input_state1.txt", "twotone_channel_input_state2.txt")
