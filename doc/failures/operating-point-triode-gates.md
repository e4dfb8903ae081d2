# Operating point lost at the baseband gates

With the settle switches open, each baseband gate is tied to VCM at dc only by its deep-triode PMOS (0.4u by 21.3u, about 2.3 Mohm), and it drives one side of the baseband pair, whose degeneration resistor RDEG (rppd, 1.11u by 0.5u, about 180 ohm) sits between the two tail sources and carries no dc. The frozen whole-front-end decks solve their operating points in that state. Plain Newton from zero fails in most decks, so most operating points are found by dynamic gmin stepping, and a change of the netlist or of the corner made some of them fail gmin and source stepping as well and fall back to a transient op, which the measurements refuse.

## What failed

Before the present fix the shared fixtures guessed the four baseband gates at 0.83 V and took threefold gmin steps, and in the decks with test_control in kit cells they also guessed the mode lines, took twofold steps and gave every node 1 Tohm to ground. With those aids, `make opcheck` still lost test_mode at fast_low_hot, slow_bcs_cold and fast_wcs_cold, rx_nf at fast_wcs_hot, and vcm_loop and twotone_frozen at slow_bcs_cold, and with the resized limiter rx_nf at slow_cold and test_mode at fast_cold (`doc/opcheck.md`).

Earlier records of the same failure, before those aids, are kept here in brief. With every aid taken out, rx_s11 failed at slow_hot (run `op1`), and with diodes on IREF and INOTCH rx_s11, rx_nf and rx_psrr failed at several corners (run `op2`). The stall of gmin stepping sat at shunts of 1.2e-8 to 1.3e-8 S, where a fixed shunt of that size converged with the baseband gates 0.2 to 0.3 V below VCM. With the triode devices of a copy replaced by 2.3 Mohm resistors, rx_s11 converged at slow_cold (run `y_res`), and a nodeset of the bias core, VCM and the bias lines did not help (runs `x_s11sc`, `x_psrrsc`, `x_s11typ`). Source stepping alone failed wherever it was tried (runs `n_src`, `n_src_s11`). Those records led to the baseband-gate guess and the step sizes, which moved the failures between corners without removing them.

## Why

We traced the test-mode operating point of test_mode at slow_bcs_cold, the first one that failed, with ngspice's own trace of the gmin steps. The runs are under `/work/runs/op` and use the deck that opcheck wrote, with one setting changed at a time.

| Run | Change | Result |
|---|---|---|
| d01_tm_sbc | none, stepping traced | Dynamic gmin stalls at a shunt of 1.272e-8 S, true gmin and source stepping fail, the transient op stops with a time step too small |
| d02, d03, d04 to d06 | fixed shunts from 1.35e-8 to 1.2725e-8 S | All converge. The gates read 0.553 to 0.584 V against VCM at 0.815 V and move linearly with the shunt (0.41 V per 1e-8 S), so the path has no fold |
| d07, d08 | fixed shunt of 1.27225e-8 S, without and with `srcsteps=0` | The first fails and the second converges, on the same circuit |
| d11_tiny | triode device alone with a resistor to ground | Smooth through saturation, 6 to 8 Newton iterations |
| d14 | Newton from the stalled solution at 1.2718e-8 S | Converges after 671 iterations, where a gmin step is allowed 100 |
| d15 | `itl2=500` | The operating point converges by gmin stepping, after 7,627 iterations |
| d17 | Newton from the stalled solution, stopped at 150 iterations | ngspice's dump shows every node and source current within its tolerance, so the unknown that fails is inside a kit model |
| d19, d21 | Newton from the final solution, kit-cell and inverter views | 470 and 2,091 iterations |
| d22, d24 | as d21 with `vntol=1e-5`, or `pivrel=1` | 455 and 629 iterations |
| d25, d23 | as d21 with `abstol` at 10 pA, or 100 pA | 12 and 4 iterations |
| d26 | as d21 with RSD, RDEG and the switch's termination, the three rppd that carry no dc, as plain resistors | 4 iterations |
| d27, d28, d29 | as d26 with RSD alone, RDEG alone, the termination alone | 2,871, 4 and 508 iterations |
| d33 | Newton from the stalled solution with `abstol` at 100 pA, or 1 nA | 10 and 4 iterations |

The kit's rppd is the r3_cmc model, which computes its dissipated power from the currents of its two end resistances. OpenVAF therefore solves each of those currents as an unknown of its own, and ngspice tests it like a source current, against reltol times its value plus abstol (1 pA by default). RDEG carries no dc, so its test is 1 pA. Its current is the difference of the two tail voltages over 180 ohm, and the tails follow the baseband gates. Each gate is also tied to the 55 mohm series resistors of its four cap_cmim units (18 S each), whose currents are rounded at about 1e-15 A at 0.8 V. A gate held by 2.3 Mohm moves by nanovolts on that rounding, which is some 10 pA in RDEG, so Newton converges only when the rounding happens to fall within 1 pA on all of RDEG's branches at once. While gmin stepping holds a gate 0.2 V or more below VCM, its triode device is saturated and the gate is held by the gmin shunts alone, so the rounding in RDEG reaches about 100 pA, and near a shunt of 1e-8 S hardly any step converges within its 100 iterations. That is the stall. The circuit has one dc solution and a smooth path to it, and the trials with guesses and step sizes only moved the point where the path met the random test. RSD, the mixer's degeneration resistor, also carries no dc, but its tails are held by the Gm pair's sources at low impedance, and it is not what fails.

Where plain Newton from zero fails, it ends in NaN in the first iterations. The kit's PSP103 and r3_cmc sources carry no `$limit`, so nothing bounds the first Newton steps. We did not trace that further, because gmin stepping starts from large shunts and does not depend on it.

A first operating point with the settle switches closed does not seed a second one with them open. ngspice starts every operating point afresh, and dynamic gmin clears the previous solution, so the second op stepped and stalled exactly as before (runs d09, d10). Source stepping alone stalled at 42% of the supplies (run d12).

## Fix

The current test is set where rounding lets it pass: `abstol=1e-9` in `benches/frontend_pins.spice` and `benches/channel_pins.spice`, which the whole-front-end and channel decks include. Node voltages are still tested against reltol and vntol (1 uV), and 1 uV across one of RDEG's 31.5 ohm end resistances is already 30 nA, so a test at 1 nA holds no node voltage less tightly than the voltage test already does. The smallest current any bench reads is a supply current in milliamps. With the setting, Newton from the final solution takes 4 iterations (run d32, already at 100 pA), and from the stalled solution 4 at 1 nA against 10 at 100 pA (run d33).

The guesses and step sizes that stood in for this are removed, because their reason was the random test: the baseband-gate nodeset, `gminfactor=3` in both fixtures, and the mode-line nodeset and `gminfactor=2` of the kit-cell view. On the final fixture the four operating points of test_mode at slow_bcs_cold converge by gmin stepping at the default tenfold step, each with one retried step at a shunt of 1e-5 S, far from the old stall, and in about 15 s each (run d38).

These aids remain:

| Where | Aid | Reason |
|---|---|---|
| `frontend_pins.spice`, `channel_pins.spice` | `abstol=1e-9` | RDEG's current settles only to rounding, as above |
| `frontend_pins.spice`, kit-cell view only | `rshunt=1e12` | The reset stacks of test_control's flops are held only by leakage while RST_N is low. Newton from the final solution took 26 iterations without the 1 Tohm path and 4 with it (runs d36, d32), and it moves a baseband gate by microvolts |
| `rx_isolation.sp` | Settle switches closed | Isolation is read at the LNA output, ahead of the notch. Not rerun without it |
| `rx_s11.sp` | Settle switches closed | S11 is read at the antenna pin, ahead of the notch, and moves by under 0.005 dB. Not rerun without it |
| `mode_change.sp` | SETTLE high until 0.1 us | test_control holds settle closed from the reset release to 369 ns anyway. Not rerun without it |
| `signoff/karif.toml` | `itl1=3000 itl6=1000` | Iteration limits from `doc/failures/operating-point-fallback.md`, left as they are |

## Results

Each run below is `python3 -m benches.opcheck -j 2` on the fixture with `abstol=1e-9`, with its output under `/work/runs/op`. Every operating point converged by Newton or by dynamic gmin stepping at its first attempt, with no fall back to true gmin, source stepping or a transient op.

| Run | Decks | Corners | Outcome |
|---|---|---|---|
| opA_test_mode_crossings | test_mode | fast_low_hot, slow_bcs_cold, fast_wcs_cold | gmin (4) at each |
| opA_sbc_vcm_twotone | vcm_loop, twotone_frozen | slow_bcs_cold | gmin (3), gmin (1) |
| opA_rx_nf_fwh | rx_nf | fast_wcs_hot | gmin (6) |
| opA_limiter_rx_nf_sc | rx_nf, resized limiter | slow_cold | newton (6) |
| opA_limiter_test_mode_fc | test_mode, resized limiter | fast_cold | gmin (4) |
| opA_control | rx_s11, rx_psrr, mode_change, rx_isolation, model_rf | typ, slow_hot | gmin at each |
| opA_control_channel | model_channel_ac, twotone_channel_input, twotone_channel, twotone_swing | typ, slow_cold | newton at typ, gmin for the two .ac decks at slow_cold |
| opA_control_test_mode | test_mode | typ, slow_hot, slow_cold, fast_cold | gmin (4) at each |
| opA_control_limiter | rx_s11, rx_psrr, mode_change, rx_isolation, vcm_loop, resized limiter | slow_cold | newton for rx_s11, rx_psrr and vcm_loop, gmin for the other two |

The small-signal figures at typ did not move. rx_s11, rx_nf, rx_psrr, rx_isolation and vcm_loop read the same to every printed digit on the old and the new fixture (runs `fig_before`, `fig_after`), and the test-mode corner difference of test_mode read 0.00799% against 0.00800%. rx_tran read a gain of 30.2356 dB against 30.2354 dB and the same 14.5769 mW, and its image rejection without mismatch (rows function_typ and function, at least 25 dB) 90.81 dB against 91.69 dB, a figure that sits at the simulator's numerical floor (runs `fig_before_tran`, `fig_after_tran`). No other corner was compared.
