from karif.figures import main, rx_nf, text_lines


def figures(front_noise, front_gain, state1_noise, state1_gain, state2_noise, state2_gain):
    frozen = [(state1_noise, state1_gain), (state2_noise, state2_gain)]
    return rx_nf(front_noise, front_gain, frozen, text_lines("rx_nf_front_parts.txt"))


main(figures, "rx_nf_front_noise.txt", "rx_nf_front_gain.txt", "rx_nf_state1_noise.txt",
     "rx_nf_state1_gain.txt", "rx_nf_state2_noise.txt", "rx_nf_state2_gain.txt")
