# Baseband gates left 41 mV below VCM at slow_hot

With the LO at dc the limiters idle low, so at the operating point the quad is off and the mixer outputs sit near VDD. When the LO starts, their common mode falls about 0.36 V, and the coupling caps carry the step onto the four baseband gates. The settle switches (1u/0.13u PMOS, about 8 kohm at slow_hot) then pulled the gates back while the VCM follower refilled about 26 pC of charge. Its pass device (4u/0.5u) sourced only 90 uA at slow_hot, so VCM took about 0.3 us to recover, the switch lagged it, and at release the gates sat 41 mV low. rx_tran refused the window at slow_hot.

Enlarging the pass device alone lowered its Vsg, raised the follower's inner node and pushed MF1 out of saturation (VCM 0.92 V at fast_cold, margin down to 40 degrees).

Fix: the whole follower scaled by four (MF1, MN2, RFB and MF2 together, so VCM and the loop gain stay put) and a 4u settle switch of about 1 kohm. The gates are within 1 mV of VCM at release at every corner, and the follower keeps 60 degrees or more with the switches open.
