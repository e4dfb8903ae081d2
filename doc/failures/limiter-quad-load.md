# LO limiter buffers too slow for the larger quad

When the quad grew from 10 um to 40 um devices, each limiter output went from about 40 fF to about 95 fF of load (two 37 fF gates and 20 fF of wire). The 6u/12u output stage then gave 69/66 ps edges. Doubling the buffers alone moved the duty cycle to 51.2% at typ and 52.8% at slow_cold, because the first buffer's trip point sat off the middle of the slow edges at X1.

Fix: output stage 12u/24u, first buffer 4u/7u (p/n 1.75). Edges are 44/41 ps at typ and the duty cycle stays within 49.1 to 50.1% at typ and slow_cold, at 0.75 mA for each limiter.
