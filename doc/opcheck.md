# Operating point of every deck

Every deck of the project starts from a DC operating point, and the measurements refuse one that ngspice found only by falling back to a transient op. `make opcheck` (`benches/opcheck.py`, `karif/oppoint.py`) checks that each deck finds its own. It copies the project into a scratch folder, builds its netlists, writes a copy of every deck under `benches/` whose analyses are replaced by operating points (a transient becomes one of 2 ps, whose operating point takes each source at its value at time zero) and runs them through signoff at the given corners. Each deck keeps its own sequence of `alterparam`, `reset` and `alter`, so every operating point that the deck solves is solved again, in the same order. From each log it reads how each operating point converged:

| Outcome | Meaning |
|---|---|
| newton | Newton converged from the deck's guesses |
| gmin | Found by dynamic or true gmin stepping |
| source | Found by source stepping |
| transient | Every stepping method failed and ngspice fell back to a transient op, which the measurements refuse |
| failed | No operating point at all, or the run did not reach the end of its control block |

The second pass runs the same decks with the resized limiter of `tests/cases/lo_limiter_resized.spice` in place of the schematic's limiter. It is the limiter with repeated instances and wider buffers of `doc/failures/quadrature-mismatch.md`, whose netlist change first made several frozen decks lose their operating point.

Three decks are left out: `model_twotone.sp` runs the Verilog-A model alone, the conversion-loss decks run a probed copy of the channel that their own command bench writes, and `rx_tran_control.sp` is rx_tran's body with the kit-cell controller, whose operating point mode_change and rx_isolation solve.

## Results

Both passes were run on 2026-12-23 on the circuit of the README's results, with the channel from its extraction (runs `opcheck` and `opcheck_limiter` under `build/records`). The number in brackets is how many operating points the deck solves. The resized limiter was run at the four sign-off corners and on the nine whole-front-end decks that hold the limiter in the loop of an operating point, not at the crossings, because the whole target takes about 5 CPU-hours. test_mode at fast_low_hot and at fast_cold with the resized limiter were still in their transient op when the runs were stopped, and count as failed.

Later the same day the fixtures changed (`abstol=1e-9` in place of the guesses and step sizes, `doc/failures/operating-point-triode-gates.md`), and only the cells marked * were run again on the new fixtures: the decks that had failed at the corners where they failed, test_mode at the four sign-off corners, a control set at typ and slow_hot, the single-channel decks at typ and slow_cold, and five decks with the resized limiter at slow_cold (runs `opA_*` under `/work/runs/op`). Every other cell is from the first pass on the earlier fixtures and was not run again. Every rerun operating point converged by Newton or by dynamic gmin stepping, with no fall back to true gmin, source stepping or a transient op.

The limiter's output stage then changed twice (24u over 5u, then 36u over 8u, `doc/failures/limiter-line-load.md`). On the final stage the decks and corners that had been lost were run once more: test_mode at fast_low_hot, slow_bcs_cold and fast_wcs_cold (run `opf_test_mode`), rx_nf, vcm_loop and twotone_frozen at fast_wcs_hot and slow_bcs_cold (run `opf_rest`), and rx_nf and test_mode with the resized limiter at slow_cold and fast_cold (run `opf_limiter`). Every one converged, by Newton for rx_nf with the resized limiter at slow_cold and by dynamic gmin stepping elsewhere. The four sign-off corners of every CI deck converged in the CI run of commit 7146fc9. The tables below were not rerun on the final stage.

### As designed

| Deck | typ | slow_hot | slow_cold | fast_cold | fast_low_hot | slow_bcs_cold | slow_bcs_hot | fast_wcs_cold | fast_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias_startup | gmin (2) | gmin (2) | newton (2) | gmin (2) | gmin (2) | newton (2) | gmin (2) | gmin (2) | gmin (2) |
| channel_gain | gmin (1) | newton (1) | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | newton (1) |
| compression | newton (1) | newton (1) | newton (1) | gmin (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| headroom | gmin (2) | newton (2) | gmin (2) | gmin (2) | newton (2) | gmin (2) | gmin (2) | newton (2) | gmin (2) |
| lo_loop | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) |
| lo_startup | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| mode_change | gmin (3)* | gmin (3)* | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) |
| model_channel_ac | newton (4)* | newton (4) | gmin (4)* | newton (4) | newton (4) | gmin (4) | newton (4) | newton (4) | newton (4) |
| model_frontend | newton (1) | newton (1) | newton (1) | gmin (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| model_rf | gmin (4)* | gmin (4)* | gmin (4) | gmin (4) | newton (4) | gmin (4) | gmin (4) | newton (4) | gmin (4) |
| model_running | newton (1) | newton (1) | newton (1) | gmin (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| notch | gmin (5) | newton (5) | gmin (5) | gmin (5) | newton (5) | gmin (5) | newton (5) | gmin (5) | newton (5) |
| rx_isolation | gmin (2)* | gmin (2)* | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) |
| rx_nf | newton (6) | newton (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | newton (6) | newton (6) | gmin (6)* |
| rx_psrr | gmin (6)* | gmin (6)* | gmin (6) | gmin (6) | newton (6) | gmin (6) | gmin (6) | newton (6) | gmin (6) |
| rx_s11 | gmin (2)* | gmin (2)* | gmin (2) | gmin (2) | newton (2) | gmin (2) | gmin (2) | newton (2) | gmin (2) |
| rx_tran | newton (1) | newton (1) | newton (1) | gmin (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| test_mode | gmin (4)* | gmin (4)* | gmin (4)* | gmin (4)* | gmin (4)* | gmin (4)* | gmin (4) | gmin (4)* | gmin (4) |
| twotone | newton (1) | newton (1) | newton (1) | gmin (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| twotone_channel | newton (1)* | newton (1) | newton (1)* | gmin (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| twotone_channel_input | newton (2)* | newton (2) | gmin (2)* | newton (2) | newton (2) | gmin (2) | gmin (2) | newton (2) | newton (2) |
| twotone_frozen | newton (1) | newton (1) | gmin (1) | newton (1) | newton (1) | gmin (1)* | newton (1) | newton (1) | gmin (1) |
| twotone_gate | newton (1) | newton (1) | newton (1) | gmin (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| twotone_op | gmin (1) | newton (1) | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | newton (1) | gmin (1) |
| twotone_source | gmin (2) | newton (2) | gmin (2) | gmin (2) | newton (2) | gmin (2) | gmin (2) | newton (2) | gmin (2) |
| twotone_swing | newton (1)* | newton (1) | newton (1)* | gmin (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| vcm_loop | newton (3) | newton (3) | gmin (3) | newton (3) | newton (3) | gmin (3)* | newton (3) | newton (3) | gmin (3) |

### With the resized limiter

| Deck | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| mode_change | gmin (3) | gmin (3) | gmin (3)* | gmin (3) |
| model_rf | gmin (4) | newton (4) | gmin (4) | gmin (4) |
| rx_isolation | gmin (2) | gmin (2) | gmin (2)* | gmin (2) |
| rx_nf | newton (6) | gmin (6) | newton (6)* | gmin (6) |
| rx_psrr | gmin (6) | newton (6) | newton (6)* | gmin (6) |
| rx_s11 | gmin (2) | newton (2) | newton (2)* | gmin (2) |
| rx_tran | newton (1) | newton (1) | newton (1) | gmin (1) |
| test_mode | gmin (4) | gmin (4) | gmin (4) | gmin (4)* |
| vcm_loop | newton (3) | newton (3) | newton (3)* | gmin (3) |

Every deck that CI runs converged at every sign-off corner in the first pass. Every operating point that the first pass lost (test_mode at three crossings, rx_nf at fast_wcs_hot, vcm_loop and twotone_frozen at slow_bcs_cold, and with the resized limiter rx_nf at slow_cold and test_mode at fast_cold) converges on the new fixtures. The cause was Newton's current test on the baseband degeneration resistor, which rounding at the weakly held baseband gates made pass only by chance (`doc/failures/operating-point-triode-gates.md`). The whole target has not been run on the new fixtures, so `operating_point_everywhere` stays in `signoff/pending` until it has.

The decks that read device parameters (headroom, twotone_op) need `--schematic` for their measurements, but their operating points are solved here on the extraction like every other deck.
