# Mode-change transient with test_control in kit cells

With the mode inverters standing in for test_control, `mode_change` (two transients of 1.3 us with the LO running, reltol 1e-3) took 13.2 CPU-minutes at typ, about 5 CPU-minutes per simulated microsecond. With the synthesised controller in kit cells, the first of the two transients had not finished after 40 CPU-minutes at typ, and signoff stopped the run at the bench's time limit. The cost is the controller's 600 transistors evaluated at every 10 ps step that the LO sets (transient-logic-cost.md).

The bench now runs with the LO quad frozen, each limiter's input held at a rail as in the small-signal benches, so the time step follows the clock edges. TBUS is set 0.15 V either side of the mixer output common mode of the deck's own operating point. At typ that common mode reads 0.804 V frozen against 0.805 V with the LO running (a 0.3 us run with the stand-in), so the steps at the notch inputs are those of the running mixer within a few millivolts there. At the other corners the frozen and running common modes were not compared.
