# Mode-change transient with test_control in kit cells

With the mode inverters standing in for test_control, `mode_change` (two transients of 1.3 us with the LO running, reltol 1e-3) took 13.2 CPU-minutes at typ, about 5 CPU-minutes per simulated microsecond. With the synthesised controller in kit cells and CLK running at 44 MHz, the first of the two transients had not finished after 40 CPU-minutes at typ, and signoff stopped the run at the bench's time limit. The controller adds 71 cells whose clock edges every 22.7 ns force short time steps on top of the LO's.

This is open. Ways to look at are a longer `minutes` with the CI budget recounted, fewer clock cycles in the run (TEST changes closer to the reset release), or edges of the clock source slowed to what the pad driver really gives.
