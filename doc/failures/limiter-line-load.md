# Limiter start-up bench lighter than the drawn LO line

The start-up bench loaded the limiter with two quad gates and the 20 fF of wire that `karif_rx` adds, the load the schematic had before the channel was drawn. The extracted channel puts about 33 fF more on each LO line (5.2 fF to the opposite phase, 13.2 fF to the mixer outputs, 8.5 fF to the quad sources and 6.1 fF to VSS). With the equal-edge output stage that was harmless, since its 12u pull-down reached ground with any load up to 150 fF.

It mattered once the pull-down was cut to 5u to raise the quad's crossing level (`doc/failures/gm-pair-headroom-slow-hot.md`, attempt 5). On the bench's load the output still fell to -4 mV at slow_hot with 0.25 V of LO at 2.48 GHz, and the start-up row passed. Two limiters in antiphase with the extracted load (48.3 fF to ground, 5.2 fF between them) bottomed out at 11.5% of VDD, so the output no longer swung rail to rail and the start-up measurement refused the run. The mixer still worked, since 0.12 V holds a quad device off, but the crossing level and duty cycle then depended on the line load and the LO frequency. Found by a review run of the limiter pair on the extracted load (runs `startup_pair` and `load_*`).

## Fix

The output stage was sized for the real line. A sweep on the extracted load at slow_hot (runs `lim2/sp` and `lim2/iq_*`) gave:

| Pull-up / pull-down | Lowest output at start-up, 2.48 GHz, 0.25 V | Crossing at 2.44 GHz |
|---|---|---|
| 24u / 5u | 11.5% of VDD | 0.81 V |
| 24u / 6u | 2.8% | 0.74 V |
| 30u / 7u | 1.9% | 0.77 V |
| 36u / 7.5u | 3.8% | 0.81 V |
| 36u / 8u | 1.8% | 0.78 V |

The design takes 36u over 8u, which keeps about 90 mV of the 10% margin at slow_hot and 0.6% of VDD at slow_cold (run `lim2/sp8`). The gate width that the first buffer drives grows from 36u to 44u. `benches/lo_startup.sp` now loads the limiter with the extracted line, 48.3 fF to ground and the 5.2 fF to the opposite phase counted twice (58.7 fF), and `benches/lo_crossing.sp` carries the same line on both phases. The start-up row then reads 37.1 ns worst at slow_hot (run `lo_final`) and 30.6 ns worst at the crossings (run `lo_final_x`), against 20.6 ns with the old stage on the lighter bench.
