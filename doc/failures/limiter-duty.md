# LO limiter duty cycle

The first buffer of the limiter had a p/n width ratio of 2, which put its trip point low and the output duty at 47%.

Fix: a ratio of 1.5 gives 50.3% at typ.
