Design review of the plan
=========================

The plan of Karif was read against the specification by reviewers who had no part in it. They worked
concrete cases through it by hand and kept only faults they could show. The plan was fixed as below, and
no limit of the specification changed. The first seven cases come from the first reading. The eighth
comes from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Notch current. With 0.5 uA of INOTCH shared by two replicas the size of one triode device, Ron is
       Vov/(2 I) = 400 kohm and the corner with 15 pF is 26.5 kHz, far above the 11 kHz limit.
     - high
     - Each channel's replica is six triode-sized units, so Ron = k Vov/(2 I) with k = 6 and 0.26 uA per
       replica gives about 2.3 Mohm. The triode conductance is about 1.3 times the replica's gm, so the
       triode size is centred by simulation.
     - ``notch`` row (bench ``notch``) at every corner with 20 mismatch samples
   * - 2
     - Static LO. With the LO at dc the limiter's buffers amplify a few mV of offset to a random rail, so
       each quad sits all on, all off or in one state, and the mixer may collapse. A bench that leaves the
       LO at dc measures a different circuit in every sample.
     - high
     - Every small-signal bench freezes the quad, runs once in each LO state and takes the worse. The
       whole-front-end benches hold the self-biased input of each limiter at a rail, so the limiter drives
       its quad side to the other rail through its own output resistance. The channel-alone notch bench
       drives the quad gates to the rails through 300 ohm, about the limiter's output resistance.
     - ``rx_psrr``, ``rx_nf``, ``rx_s11``, ``rx_isolation`` and ``notch`` benches, which print or use both
       states
   * - 3
     - Transient start. When the LO starts, the mixer output common mode falls by up to 0.24 V, the
       coupling caps pass the step to the baseband gates, and the triode device alone takes tens of
       microseconds to recover. Every short transient would measure a starved baseband stage.
     - high
     - A settle switch from each baseband gate to VCM, closed while SETTLE is high. Benches hold SETTLE
       for the first 0.4 us and measure from 0.5 us. The switch came out at about 1 kohm, and the VCM
       follower was made strong enough to refill the coupling caps, because at 5 kohm the gates were still
       41 mV low at slow_hot when the switch opened.
     - ``rx_tran``, whose measurement refuses a window where a baseband gate lies more than 20 mV from
       VCM (``tests/test_settle.py``)
   * - 4
     - Mode change. Going to test mode steps the notch inputs from the mixer output to the TBUS dc. With
       TBUS at 0 V the baseband gates go below ground and need about 0.4 ms to recover, and going back can
       push them above VDD and forward-bias the triode junction into VCM.
     - medium
     - The mode controller closes the settle switches before each change, breaks before it makes, and
       holds them for 16 CLK cycles after it. TBUS dc is bounded to within 0.15 V of the mixer output
       common mode as a datasheet condition.
     - A mode-change bench in both directions with TBUS at both ends of its range comes with test_control,
       with its self-checking bench on the settle sequence. Not built yet, listed in ``signoff/pending``
   * - 5
     - LO limiter at slow_cold. Minimum-length thresholds at ss and -20 C add up to about 1.13 V against
       a 1.08 V supply, so the self-biased inverter idles below threshold and a small LO never switches
       the quad.
     - high
     - The self-biased stage keeps Vtn + abs(Vtp) at most VDD - 0.2 V at slow_cold, with a longer channel
       or a current-biased input. The LO is 0.4 V peak at the pin and the limiter must work from 0.25 V.
     - ``lo_startup`` row at every corner with a 0.25 V peak LO at 2.48 GHz
   * - 6
     - Noise referral. Referring the frozen-quad noise through the frozen gain drops the pi^2/8 of a
       switching mixer, and the baseband stage had no share. The typical NF would read 6.0 dB where it is
       6.6 dB, and slow_hot would miss 7 dB unseen.
     - high
     - ``rx_nf`` refers the frozen output noise through the running conversion gain, double sideband,
       which is pi^2/8 above the frozen input noise. The budget gives the mixer 2.9 nV/rtHz at the Gm
       input, the LNA 2.5 dB and the baseband stage 0.3 of noise factor.
     - ``nf`` row at every corner; ``tests/test_noise.py`` checks the pi^2/8 referral against a noise
       figure computed by hand
   * - 7
     - CI time. A 3 us transient at 2.44 GHz with PSP103 takes 7 to 12 minutes, and with gain transients
       for PSRR over samples and corners, the model and the faults, CI would run for hours on two cores.
     - high
     - ``rx_psrr`` is .ac only, with the conversion gain as 2/pi times the RF gain times the frozen gain.
       Transients last 1.5 us. Planted faults aim at short benches. The time of one typical transient is
       measured and recorded.
     - ``.ci/run`` prints its own elapsed time, and the README records it with the run that made it
   * - 8
     - The noise bench and budget left out the input switch. ``rx_nf`` ran the LNA from its own gate, so
       the switch's series resistance (about 5 ohm, nearly double at slow_hot) was in neither. At 9 ohm it
       adds 0.18 to the noise factor and raises the later stages' share by about 19%, so a bench reading
       6.5 dB would hide about 7.2 dB at the pin.
     - high
     - ``rx_nf`` drives the antenna pin of the whole front end, so the RF stage of the noise run goes
       through ``rf_switch`` in receive mode, with the LNA loaded by both channels. The bench also prints
       the switch's own share of the noise factor (``switch_noise_factor``), which read 0.073 at typ and
       0.118 at slow_hot in the first CI run.
     - ``nf`` row at every corner, from bench ``rx_nf``
