# Frozen-quad noise read through an unshunted gate network

The first rx_nf drove only the signal gate of the Gm pair at 1 MHz. At that frequency C2 and the bypass cap are open, so the gate-bias branch's noise reached the other gate unshunted and read as 42 nV/rtHz at the Gm input, where a running mixer sees both gates held down by C2 with the LNA and by the bypass cap.

Fix: for the baseband run both Gm gates get 10 nF, the impedance they see at RF. The frozen input noise then read 6.0 nV/rtHz. A first version that added two extra channels for the frozen run also failed its operating point, fell back to a transient one and left the 1 uF drive caps half charged; the bench now reuses the front end's own channel, and every post script refuses a run whose log shows a transient operating point.
