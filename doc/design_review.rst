Design review of the plan
=========================

The plan of Karif was read against the specification by reviewers who had no part in it. They worked
concrete cases through it by hand and kept only faults they could show. The plan was fixed as below, and
no limit of the specification changed. The first seven cases come from the first reading. The eighth
comes from a second reading of the plan. Cases 9 to 13 come from a reading of the plan's later sections (the
channel layout, the model, test_control and the CI budget) against the first cut. Cases 14 to 19 come from
a reading of the changes made after the first cut (more gain ahead of the Gm stage, a tracking bias, the
quadrature work and the bench changes), and the reviewer backed each with hand figures and small ngspice
decks of its own. Cases 20 to 23 come from a reading of the change that gave ``karif_rx`` two views of the
mode controller and froze the LO in the mode-change bench. Cases 24 to 28 come from a reading of the change
that moved the model's planted fault to the LNA and the s11 row, split rx_tran for a run with the controller
in kit cells, and listed the reset hand-over case as a miss. The same reading found no fault in the new
slip itself and none in what the split deck measures; the parameter order it asked about holds, because
``karif_rx.spice`` carries no default of ``control_view``. Cases 29 to 33 come from a reading of the plan's
next steps (the LO path made complementary and drawn, the reset hand-over, and the low-gain mode) against the
built netlists, and each is listed with the later work that will cover it. Case 34 comes from a transistor
two-tone at slow_hot, which the records had never run, set against the model that judges the ``iip3`` row.
Cases 35 to 37 come from a reading of the limiter change that raised the quad's crossing level (a narrower
pull-down in the output stage), backed by small decks of the limiters alone on the extracted LO load.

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
     - ``mode_change_recovery`` and ``mode_change_junctions`` (bench ``mode_change``, both directions, TBUS
       0.15 V either side of the mixer output, test_control in kit cells, LO quad frozen) at every corner, and
       ``control_bench`` on the settle sequence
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
   * - 9
     - Logic in the small-signal decks. The .op, .ac and .noise runs have no clock. With RST_N low a reset
       state that closes the settle switches puts 1 kohm against each 15 pF cap, cutting the gain by about
       20 dB and raising the NF to about 16 dB; with RST_N high the flops start undefined and the test mode
       never passes the synchroniser.
     - high
     - While RST_N is low the mode controller's outputs follow the pins, and the 16-cycle settle hold starts
       when reset releases. The small-signal decks hold RST_N low.
     - ``rx_isolation`` and ``test_mode`` at every corner with test_control in kit cells and RST_N low, and
       ``control_bench``, which checks the reset pass-through on the RTL and on the gate netlist. The
       receive-only small-signal decks read the same figures with the controller and with the inverter view
       at typ and slow_cold (``doc/failures/transient-logic-cost.md``)
   * - 10
     - Model gain from the frozen .ac. At ff, 1.08 V, 85 C, 2/pi times the RF gain times the frozen gain reads
       29.3 dB where the transient reads 27.6 dB, so the model would miss its 1 dB row; fitting the gain to
       rx_tran instead would compare the transistors with themselves.
     - high
     - The mixer's conversion factor comes from a short transient of one channel with its quad driven by a
       limiter, and the comparison with the transistors is a separate run that the fit never reads.
     - ``model_gain`` at every corner (bench ``model``, whose fit reads a 10 and 25 MHz transient of one
       channel with limiters on its quad, ``doc/model.md``)
   * - 11
     - Split coupling caps fail LVS. LVS merges parallel cap_cmim devices by area and perimeter, so a common
       centroid split of one 100 um cap misses the single schematic device by over 40%.
     - medium
     - The schematic draws every split MIM as the same repeated unit instances as the layout.
     - LVS of ``channel`` in ``signoff/channel.toml``, where each coupling cap is four 50 um units and CL two
       61.4 um units in both views, and the match holds with parallel MIMs merged
   * - 12
     - CI time. Eight mismatch transients, a 5 us model fit, a 3 us mode-change bench at four corners and a
       model fault that reruns transistor transients add about 310 CPU-minutes, some 43 minutes on 8 cores.
     - medium
     - No multi-microsecond transistor run in the model bench, the transistor comparison in its own short
       run, and each addition timed. The circuit fault that moves the model is a slip in the LNA, which the
       fit reads, and is aimed at the short ``s11`` bench. A fault aimed at the model bench cost 990 s of CI,
       because signoff runs the faults side by side with a share of the cores each. Long runs (the two-tone,
       the crossings, mismatch at the hot and fast corners, rx_tran with the controller in kit cells) are
       make targets outside CI.
     - ``.ci/run`` prints its own time and the README records it with the run. The model bench costs about
       one rx_tran a corner and the mode-change bench runs with the LO quad frozen, because the controller's
       kit cells at the LO's time step would cost an hour a run. The run at commit 257c37c took 2,587 s, 990 s
       of it in the faults. The run at e29d7d4, with the model's fault on s11, took 1,431 s, 30 s of it in
       the faults (``doc/failures/ci-time.md``)
   * - 13
     - Probed inner nets under a layout fault. The notch, rx_psrr, rx_nf and rx_tran benches read mixer
       outputs, Gm gates and baseband gates, which a planted layout fault would leave unreachable unless
       labelled, so the fault would be caught by a missing vector whatever it did. The notch bench also read
       device parameters that the extraction renumbers.
     - medium
     - Every probed inner net is labelled on metal in the channel's top cell, and the benches take their
       figures from node voltages and responses only.
     - MOP, MON, GP, GN, BGP and BGN are labelled in the top cell of ``layout/channel.tcl``, and ``notch``,
       ``rx_nf`` and ``rx_psrr`` read them on the extraction. The planted layout fault
       ``tests/faults/quad_drain_on_mon.patch`` fails ``channel_gain`` by its figure (about -6 dB against
       16.6 dB), and ``notch`` takes every figure from node voltages and responses
   * - 14
     - In-channel IIP3 with more gain ahead of the Gm pair. A two-tone run of the Gm pair alone gives 0.31 V
       peak at its gate, so with 16.4 dB ahead of it the pair alone sits near -16.5 dBm at the pin; with the
       baseband stage near -16 dBm and the LNA near -3 dBm the cascade falls to about -19.4 dBm at typ and
       -21 dBm at the ff crossings with the resistors at wcs.
     - high
     - The Gm pair is degenerated by 35 ohm between split tails, the baseband stage runs at twice its
       current with its load halved, and the LNA load is set so that 15.9 dB reach the Gm input. The cost is
       0.3 dB of noise figure.
     - ``make twotone`` at typ, two levels with the 3:1 slope, recorded in ``doc/twotone.md``
   * - 15
     - A constant-gm core does not hold gm R for stages in moderate inversion. Its current falls to 0.66 of
       typical at slow_cold and rises to 1.43 at ff, 1.08 V, 85 C; the LNA drops to 1.5 mA cold, and at the hot
       fast crossing the quad and the baseband pair leave saturation. The plan checked headroom only at
       slow_cold.
     - medium
     - Each stage current is 60% from the core and 40% from IREF, which follows the stages' need over
       temperature and carries most of the resistor corner. The headroom check covers every corner and
       crossing. The quad still leaves saturation at the two hot fast crossings, which is written down as an
       open failure.
     - Bench ``headroom`` in ``make crossings``; ``bias_startup`` row at every corner
   * - 16
     - The VCM follower cannot be cured by resizing MF1, because MF1's drain sits at VDD minus Vsg of MF2 and
       follows the supply. At 1.32 V MF1 sits 52 to 71 mV in triode.
     - medium
     - MF2 is narrowed so its gate sits lower at high supply, and the follower sink moves to a lower
       saturation voltage. MF1 keeps 58 mV at fast_cold; MF2, the pass device, runs in triode at 1.08 V and
       the loop gain falls to 3.4 to 6.7.
     - ``vcm_stability`` row (bench ``vcm_loop``) at every corner, and bench ``headroom``
   * - 17
     - Cross-coupled inverters inside each LO pair cannot correct I against Q. The quad switches at the mean
       of the LOP and LON edges, which cross-coupling keeps, so the I-to-Q error of a phase-limited sample is
       unchanged.
     - medium
     - The mismatch error is first split into its phase and gain parts from rx_tran's two phasors, and the
       dominant part is mended at its cause.
     - ``irr_mismatch`` row (rx_tran, 8 samples at typ) and ``make irr_samples``, with the phase and gain
       split printed by rx_tran. The split showed the phase part set by the limiters and the mixers in
       similar measure and the gain part by the mixers and baseband path. Resized limiters cut the phase
       part by half but broke the operating point of the frozen decks, so they are not in the design
       (``doc/failures/quadrature-mismatch.md``)
   * - 18
     - The LNA load was underestimated. Each gate-bias branch loads the LNA output with about 727 ohm rather
       than 600 ohm, so a 150 ohm load raises the gain to the Gm input by 3.1 dB rather than 2.6 dB, which
       feeds case 14.
     - low
     - The LNA load and the gain to the Gm input are taken from simulation, not from the hand estimate:
       175 ohm gives 15.9 dB from the pin to the Gm input at typ.
     - ``s11`` and ``nf`` rows at every corner, and the two-tone run of case 14
   * - 19
     - A differential-dc refusal in rx_tran tighter than about 1% of the signal rejects good runs, because a
       tone that starts at sine phase leaves about 0.5% of its amplitude behind the notch.
     - low
     - Every transient bench starts its RF at 0.42 us, after the settle release. The window check refuses a
       differential dc at the baseband gates above 5% of the gate tone, ten times the residue. It reads the
       gates, because the baseband stage's own offset under mismatch reaches 12.5 mV at its output, which a
       check there would take for a stored tone.
     - ``tests/test_settle.py`` known-answer cases, and ``rx_tran`` at every corner
   * - 20
     - The mode-change post never checked where TBUS sat. A deck whose TBUS setting failed left the high
       run at the default 0.84 V, 36 mV above the mixer output, and both rows would still have passed.
     - medium
     - The post takes TBUS less the mixer output common mode in receive mode before the first change and
       refuses a run that is not 0.15 V below or above it within 5 mV.
     - ``tests/test_modechange.py`` (a swapped pair and a TBUS left 36 mV off must fail), and ``mode_change``
       at every corner
   * - 21
     - No run has test_control in kit cells together with the LO running. The receive-mode transients take
       their mode lines from the inverter view while the real controller would also be clocking.
     - medium
     - Not fixed. A 1.5 us rx_tran with the controller in kit cells takes about 65 minutes. The controller's
       lines in those decks equal the inverter view's (its hold after reset ends at 369 ns, SETTLE at 0.4 us),
       and ``mode_change`` runs the controller in a whole-front-end transient at every corner with the quad
       frozen.
     - ``make controller-lo`` (run ``clo``, ``doc/controller_lo.md``): gain within 0.001 dB of the inverter
       view at every corner. CI still runs the inverter view (README, section Results); no figure of that
       record fails, so it is not a ``signoff/pending`` row
   * - 22
     - Break-before-make around reset. With RST_N low the enables follow TEST directly, and if TEST changes
       within three clocks after the release the enables swap at the hand-over with no cycle of both low,
       while settle is closed.
     - low
     - Not fixed. The settle switches are closed through the hand-over, so the baseband gates are held; the
       exposure is the overlap of both enables during a swap. Three changes of the RTL passed on the RTL and
       failed ``control_bench`` on the synthesised netlist, with both enables high for zero time in reset
       (``doc/failures/reset-handover.md``).
     - ``tb/test_control_handover_tb.sv``: 10 overlaps on the committed RTL and on its netlist, run by
       pytest as a listed miss; listed in ``signoff/pending`` (``control_reset_handover``)
   * - 23
     - Documents described the mode-change bench with the LO running and the hold after reset ending near
       0.39 us, where it ends at 369 ns.
     - low
     - ``doc/test_mode.md``, the deck and the failure note were rewritten against the deck.
     - Read against ``benches/mode_change.sp``
   * - 24
     - No planted fault aims at ``model_gain``. The LNA slip moves the model and the transistors together, so
       a comparison that read the model against itself would pass every fault in CI.
     - medium
     - The comparison is now one function, ``model_fit.gain_error_db``, with known-answer cases (a model
       6 dB below the transistors reads 6 dB, the worse channel either way, a missing channel fails). A
       fault aimed at the row reruns the model bench at four corners, which CI's time does not allow.
       The earlier fault on channel Q's bias line failed the row by 5.5 to 6.8 dB in the CI run of 257c37c.
     - ``tests/test_model_fit.py``; ``model_gain`` at every corner
   * - 25
     - The ``controller-lo`` record judges nothing. No row reads ``rx_tran_control``, and nothing compares it
       with ``rx_tran``, so a controller whose hold after reset ran past the 0.42 us tone start would pass CI.
     - medium
     - The record is run at every corner and its figures are set beside rx_tran's in
       ``doc/controller_lo.md``. The hold's timing is held by ``control_bench``, whose reference model
       opens settle on the 16th edge after the release.
     - ``make controller-lo`` (run ``clo``), ``control_bench``; CI still runs the inverter view
   * - 26
     - The hand-over miss counted every failure alike, so an RTL change that left the enables in the wrong
       mode after the hand-over would still read as the known miss.
     - medium
     - The bench counts overlaps and final states apart. pytest requires no final-state error and keeps only
       the overlaps as the listed miss.
     - ``test_reset_handover_ends_in_the_pins_mode`` on the RTL and the netlist
   * - 27
     - The hand-over bench moved TEST at the same instant for its first two delays and never before the
       first edge after the release.
     - medium
     - TEST now moves 2 ns after the release, and then between edges 1 and 2, 2 and 3, and 3 and 4.
     - ``tb/test_control_handover_tb.sv``
   * - 28
     - The hand-over miss ran on the RTL alone, while every attempt at a fix failed only on the netlist.
     - low
     - The listed miss and the final-state check run on the RTL and on the synthesised netlist.
     - ``tests/test_logic.py``

   * - 29
     - Frozen LO inside a complementary ``lo_driver``. A dc level at an LO pin never passes the limiter's
       0.6 pF coupling cap, so a cross-coupled pair held from its pins settles at its symmetric point. Every
       quad gate then sits mid-rail, each Gm side splits equally and the frozen gain is zero, which fails
       nf, psrr and psrr_corners. The frozen fixture's force on ``xdut.xlo_ip.in`` would name a node that no
       longer exists, and ngspice makes a floating node of it without a warning. Four benches and the model's
       ``cell`` list still name ``lo_limiter``.
     - high
     - The frozen decks force each limiter's first-stage input, which is labelled in ``lo_driver``'s top
       cell. The shared fixture prints the four quad-gate voltages and fails when one lies between 10% and
       90% of VDD. The cross-coupling stays weaker than the first stage's conductance at dc at every corner.
       lo_startup, lo_loop, channel_pins.spice and the model bench move onto ``lo_driver`` and measure each
       pair in its differential mode.
     - Not built yet (the LO path). To be covered by the state check in the frozen fixture, and by
       lo_startup and lo_stability on ``lo_driver`` at every corner
   * - 30
     - Repeated copies merged away. The finger merge joins every MOS with the same gate, bulk, model, length,
       finger width and diffusion nets, so the four copies of a limiter device return as one device with
       one mismatch draw. The extracted figure then loses the averaging (1.13 against 0.75 deg rms in the
       limiter bench). Keeping 80 more devices apart takes rx_tran from about 7 to 11 CPU-minutes.
     - high
     - The merge joins only the fingers of one drawn device. Copies are as few as the matching needs (two
       before four), and one rx_tran at typ is timed before the design is settled.
     - Not built yet (the LO path). To be covered by ``irr_mismatch`` on the extraction and the CI time
   * - 31
     - Gain step with a strong signal present. Closing the settle switches at a gain step stores the signal
       on the coupling caps. At -10 dBm in low gain that is about 0.14 V of differential dc at the gates,
       which decays with 34 us and needs 170 us to fall to 1 mV, longer than the 144 us long preamble.
     - high
     - After a gain step the notch runs at a higher corner for a few microseconds instead of being shorted,
       and a bench steps the gain with a -10 dBm tone present.
     - Not built yet (the low-gain mode). To be covered by the gain-step bench
   * - 32
     - Gain step at the LNA load. Lg and Ls resonate the input device's gate capacitance, so its gate sees
       about 1.4 times the source voltage, 0.27 V peak at -10 dBm against about 0.1 V of overdrive. The LNA
       is then some 5 dB into compression whatever its load does. Turning the input device off instead
       halves its gate capacitance and moves the input resonance to about 3.4 GHz.
     - high
     - The step acts ahead of the input device or cuts its swing while the pin keeps 50 ohm (a switched
       resistive attenuator at the pin, for example), with rows for compression at -10 dBm and s11 in both
       modes. The compression record (``make compression``) gives the starting point, a 1 dB point of
       -27.1 dBm at typ and -28.7 dBm at slow_hot.
     - Not built yet (the low-gain mode). To be covered by the low-gain compression and s11 rows
   * - 33
     - Gating each enable by the other's complement breaks for one gate delay, zero time in Icarus, while
       the hand-over bench asks for 0.9 of a clock with both enables low. All ten counted overlaps remain,
       and so does the double swap after the release.
     - medium
     - The enables come from registers reset low once RST_N is high, and only the reset-time path from the
       pins is gated. The break then lasts at least one clock, which also covers the series switch's 8 ns
       turn-off through its 20.8 kohm gate resistor.
     - Not built yet (with the LO path). To be covered by the hand-over bench in ``control_bench``, on the
       RTL and on the netlist; ``control_reset_handover`` stays in ``signoff/pending`` until then
   * - 34
     - The ``iip3`` row is judged on the model, whose only third-order terms were the Gm and baseband stages
       fitted with the quad frozen. The transistor two-tone at slow_hot (tones at LO + 1.0 and + 1.2 MHz
       after the settle release, channel extracted) reads -19.99 dBm at -40 dBm per tone and -19.51 dBm at
       -35 dBm, where the model read -16.50 dBm. The row was met on the model with 3.5 dB to spare while the
       transistors sat at its limit, at the corner where the gain stretch also misses.
     - high
     - The model takes its RF gain and its third-order terms from a short transient of the whole front end
       with both quads running (``benches/model_running.sp``): the LNA's product at RF and the compression of
       the Gm stage with its quad and of the baseband stage, each fitted at the corner judged. The two-tone
       split (``doc/twotone.md``) shows that the channel sets the intercept, with the Gm pair at the edge of
       triode at slow_hot. The transistor margin is not mended yet: a wider quad gained 0.67 dB at slow_hot
       on a trial copy of the channel, short of the -18 dBm aim.
     - ``model`` at every corner (runs ``run_typ2``, ``run_slow_hot2``, ``run_slow_cold2``,
       ``run_fast_cold2``: -17.40, -19.93, -18.06 and -16.77 dBm); ``make twotone`` at the four corners
       (runs ``twotone_pair`` and ``twotone_single``); the transistor margin stays a listed aim
   * - 35
     - The start-up bench loaded each limiter with two quad gates and 20 fF, while the extracted channel adds
       about 33 fF more to each LO line, 5.2 fF of it to the opposite phase. With the pull-down cut to 5u,
       two limiters in antiphase on the extracted load at slow_hot, 0.25 V of LO and 2.48 GHz bottom out
       at 11.5% of VDD, and the start-up measurement refuses the run, while the bench's own load still
       passed at -4 mV.
     - high
     - Output stage at 36u over 8u, sized on the extracted load, which swings below 2% of VDD there. The
       start-up and crossing benches now carry the extracted line (``doc/failures/limiter-line-load.md``).
     - ``lo_startup`` at every corner in CI (37.1 ns worst at slow_hot, run ``lo_final``) and at the
       crossings (run ``lo_final_x``); review runs ``startup_pair`` and ``lim2/sp``
   * - 36
     - On the extracted load at slow_hot, a 24u pull-up leaves only 5.5u to 6u of pull-down that both swings
       below 10% of VDD at start-up and crosses above 0.75 V (5u: 11.5% of VDD; 6u: 0.743 V; 7u: 0.686 V),
       with no room for line-load error, mismatch or a later resize.
     - medium
     - The pull-up grew to 36u, where 7.5u to 8u of pull-down gives 1.8 to 3.8% of VDD and 0.78 to 0.81 V.
       The crossing level is a record (``make lo-crossing``), not a row.
     - Review run ``lim2/iq_*`` and ``lim2/sp8``; ``make lo-crossing`` (run ``lox_final``)
   * - 37
     - The plan's LO path ties each pair by cross-coupled inverters so that the two phases switch together,
       which pulls the crossing back toward mid-supply and would undo the crossing level. Not shown by a
       run, since that cell is not built.
     - medium
     - The coupling of ``lo_driver`` must keep the crossing, for example by coupling ahead of the asymmetric
       output stage, and its row set must include the crossing level on the extracted line.
     - Not built yet (the LO path). To be covered by ``lo_crossing`` on ``lo_driver``
   * - 38
     - The documents did not say how the frozen noise run holds the Gm gates; read literally, the
       estimate exceeds 7 dB.
     - low
     - README and datasheet now say: double sideband, both gates held by 10 nF.
     - ``rx_nf``
