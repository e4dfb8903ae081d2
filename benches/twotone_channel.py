from karif.figures import main, twotone_channel

main(twotone_channel, "twotone_channel.txt")
