from karif.figures import main, rx_nf


def figures(front_noise, front_gain, state1_noise, state1_gain, state2_noise, state2_gain):
    return rx_nf(front_noise, front_gain, [(state1_noise, state1_gain), (state2_noise, state2_gain)])


main(figures, "rx_nf_front_noise.txt", "rx_nf_front_gain.txt", "rx_nf_state1_noise.txt",
     "rx_nf_state1_gain.txt", "rx_nf_state2_noise.txt", "rx_nf_state2_gain.txt")
