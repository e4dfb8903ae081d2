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

`make opcheck` was run on 2026-12-24 on the circuit of commit 7a002b6 (the limiter's output stage at 36u over 8u, the fixtures with abstol at 1 nA), with the channel from its extraction, at the four sign-off corners and the five crossings of `benches/crossings.toml`, eight runs at a time (runs `opcheck` and `opcheck_limiter` under `/work/runs/op18`). The number in brackets is how many operating points the deck solves. Both passes took 14 minutes of wall time together.

In that run `lo_crossing` failed at every corner in both passes, because its deck took the LO level only from `make lo-crossing`'s `lo_peak` and had no default of its own, so its op-only copy did not parse. The deck now sets `lo_peak=0.4`, rx_tran's level, unless the run sets it (`make lo-crossing` at typ read 0.832 and 0.846 V at 0.25 and 0.4 V, as before; run `lox18`). Its cells marked + are from `opcheck` on that deck alone, in both passes, after the change (runs `opcheck_lox` and `opcheck_lox_limiter` under `/work/runs/op18`). Every other cell is from the whole run.

### As designed

| Deck | typ | slow_hot | slow_cold | fast_low_hot | slow_bcs_cold | slow_bcs_hot | fast_wcs_cold | fast_wcs_hot | fast_cold |
|---|---|---|---|---|---|---|---|---|---|
| bias_startup | gmin (2) | gmin (2) | newton (2) | gmin (2) | newton (2) | gmin (2) | newton (2) | gmin (2) | newton (2) |
| channel_gain | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) |
| compression | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| headroom | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) |
| lo_crossing | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ |
| lo_loop | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) |
| lo_startup | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| mode_change | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) |
| model_channel_ac | newton (4) | newton (4) | gmin (4) | newton (4) | gmin (4) | newton (4) | newton (4) | newton (4) | newton (4) |
| model_frontend | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| model_rf | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) |
| model_running | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| notch | gmin (5) | newton (5) | gmin (5) | newton (5) | gmin (5) | newton (5) | gmin (5) | newton (5) | gmin (5) |
| rx_isolation | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) |
| rx_nf | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) |
| rx_psrr | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) |
| rx_s11 | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) |
| rx_tran | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| test_mode | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) |
| twotone | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| twotone_channel | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | gmin (1) |
| twotone_channel_input | newton (2) | newton (2) | gmin (2) | newton (2) | gmin (2) | newton (2) | newton (2) | newton (2) | newton (2) |
| twotone_frozen | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| twotone_gate | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| twotone_op | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| twotone_source | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) |
| twotone_swing | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | gmin (1) |
| vcm_loop | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) |

### With the resized limiter

| Deck | typ | slow_hot | slow_cold | fast_low_hot | slow_bcs_cold | slow_bcs_hot | fast_wcs_cold | fast_wcs_hot | fast_cold |
|---|---|---|---|---|---|---|---|---|---|
| bias_startup | gmin (2) | gmin (2) | newton (2) | gmin (2) | newton (2) | gmin (2) | newton (2) | gmin (2) | newton (2) |
| channel_gain | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) |
| compression | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| headroom | gmin (2) | gmin (2) | newton (2) | newton (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) |
| lo_crossing | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ | newton (1)+ |
| lo_loop | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) | newton (3) |
| lo_startup | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) |
| mode_change | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) |
| model_channel_ac | newton (4) | newton (4) | gmin (4) | newton (4) | gmin (4) | gmin (4) | gmin (4) | newton (4) | newton (4) |
| model_frontend | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| model_rf | gmin (4) | gmin (4) | newton (4) | newton (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) |
| model_running | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| notch | gmin (5) | newton (5) | gmin (5) | newton (5) | gmin (5) | newton (5) | gmin (5) | newton (5) | gmin (5) |
| rx_isolation | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) |
| rx_nf | gmin (6) | gmin (6) | newton (6) | newton (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) |
| rx_psrr | gmin (6) | gmin (6) | newton (6) | newton (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) | gmin (6) |
| rx_s11 | gmin (2) | gmin (2) | newton (2) | newton (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) |
| rx_tran | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| test_mode | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) | gmin (4) |
| twotone | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| twotone_channel | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | gmin (1) |
| twotone_channel_input | newton (2) | newton (2) | gmin (2) | newton (2) | gmin (2) | newton (2) | gmin (2) | newton (2) | newton (2) |
| twotone_frozen | gmin (1) | gmin (1) | newton (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| twotone_gate | gmin (1) | gmin (1) | newton (1) | gmin (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| twotone_op | gmin (1) | gmin (1) | newton (1) | newton (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) | gmin (1) |
| twotone_source | gmin (2) | gmin (2) | newton (2) | newton (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) | gmin (2) |
| twotone_swing | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | newton (1) | gmin (1) |
| vcm_loop | gmin (3) | gmin (3) | newton (3) | newton (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) | gmin (3) |

Every deck converged at every sign-off corner and every crossing, as designed and with the resized limiter, by Newton or by gmin stepping. None needed source stepping or fell back to a transient op. The operating points that the first runs of the target lost (test_mode at three crossings, rx_nf at fast_wcs_hot, vcm_loop and twotone_frozen at slow_bcs_cold, and with the resized limiter rx_nf at slow_cold and test_mode at fast_cold) were lost to Newton's current test on the baseband degeneration resistor, which rounding at the weakly held baseband gates made pass only by chance (`doc/failures/operating-point-triode-gates.md`). That note lists the aids that remain, with their reasons.

The decks that read device parameters (headroom, twotone_op) need `--schematic` for their measurements, but their operating points are solved here on the extraction like every other deck.
