# Test mode

In test mode the front end hands its notch inputs to the tester. TEST high makes test_control drop en_rx and raise en_test, so the input switch parks RF_IN on its 50 ohm rppd termination, the transmission gates from the mixers open, and the test gates connect TBUS_P and TBUS_N to the notch inputs of both channels. The tester then drives TBUS differentially and reads the baseband pins. What it reads is the notch corner and the gain of the notch and baseband stage, the part of each channel that no RF measurement can separate from the LNA and mixer.

## Pins

| Pin | Tester connection |
|---|---|
| TEST | High for test mode. It is asynchronous, and test_control synchronises it |
| RF_IN | 50 ohm to ground |
| TBUS_P, TBUS_N | Each through 50 ohm, dc within 0.15 V of the mixer output common mode (0.805 V at typ with the LO running, 0.68 to 0.92 V over the corners with the quad frozen), differential signal on top |
| BB_IP, BB_IN, BB_QP, BB_QN | Read differentially, each with at most 1 pF of load |
| CLK, RST_N | 44 MHz, RST_N high, so that test_control runs its mode sequence |
| SETTLE | Low |
| LO pins | May stay idle, since the mixers are disconnected |

After TEST rises the controller holds the settle switches closed for about 0.43 us (synchroniser, break before make and the 16-cycle hold), and the tester should wait at least that long before it reads anything. The notch itself takes a few of its own time constants (tens of microseconds near 5 kHz) to settle a new TBUS dc, so in practice the tester sets the dc first and then sweeps.

## What the tester reads

The in-band gain is the differential baseband amplitude over the differential EMF of the tester at 1 MHz. The notch corner is the frequency below 1 MHz where the response falls 3 dB under its 1 MHz value, which is how the `notch` bench reads it.

For example, at typ a 10 mV differential EMF at 1 MHz gives 19.7 mV at each channel's baseband pins (5.89 dB), and the level drops to 13.9 mV at 4.65 kHz. A part whose reading lies outside 2 to 11 kHz fails the specification's notch window.

## How close test mode is to receive mode

The test gate and the tester's 50 ohm take the place of the receive gate and the mixer. Everything behind the notch input is the same circuit at the same bias, because the baseband gates sit at VCM in both modes. The only difference is the resistance in series with the coupling cap, and it reaches the reading in two ways:

- The corner is 1/(2 pi (Ron + Rs) C), so a change dRs of the series resistance moves it by dRs/Ron.
- The gain at 1 MHz falls by dRs/Ron too, because the triode is the real part of the load seen through the cap, plus a second-order term (2 pi f Rs Cn)^2/2 from the capacitance Cn at the notch input.

We bound dRs by 1 kohm (the 50 ohm of each TBUS pin feeds both channels, so it counts as 100 ohm, and the corner shift at typ implies about 180 ohm in all), Ron from below by 0.96 Mohm (the 11 kHz end of the notch window with 15 pF), and Cn by 10 pF (the typ gain error implies roughly 7 pF). That gives 0.10% on the corner and 8.69 (1.0e-3 + 2.0e-3) = 0.026 dB on the gain. The rows allow 0.2% and 0.03 dB, and a reading outside them means that test mode no longer measures the receive path.

The bench `test_mode` (`benches/test_mode.sp`) runs the whole front end with RST_N low. It reads test mode with TEST high and a differential drive at the TBUS pins, then receive mode with the quad frozen and a differential current into each mixer output, where the response is taken from the mixer outputs as in `notch`. Its rows are `test_mode_corner` and `test_mode_gain`.

## Mode changes

A change of mode moves each notch input by the difference between TBUS and the mixer output common mode, and the coupling caps pass that step to the baseband gates. test_control closes the settle switches before it swaps the enables and holds them 16 cycles, so the gates are back at VCM when the switches open (design review case 4). The bench `mode_change` (`benches/mode_change.sp`) runs the whole front end with test_control in kit cells, from receive to test at 0.45 us and back at 1.0 us, once with TBUS 0.15 V below the mixer output common mode and once 0.15 V above it. The LO quad is frozen, each limiter's input held at a rail, because with the LO running the controller's 600 transistors at a 10 ps step cost about an hour a run (doc/failures/transient-logic-cost.md). The deck reads the common mode from its own operating point, and the post refuses a run whose TBUS does not sit 0.15 V from it within 5 mV. At typ the frozen common mode reads 0.804 V against 0.805 V with the LO running. The other corners were not compared with the LO running.

The post reads each settle release from the controller's `settle_sw` line, averages every baseband gate over 8.2 ns from the release, and takes the worst distance from VCM. It also takes the largest forward voltage over the whole run across every junction of both notches: the triode, settle and replica PMOS against their n-well at VCM, and the transmission and test gates against VDD and VSS.

We hold the junctions to 0.3 V. At 85 C the kit's junction model gives 0.5 nA for the triode and settle switch on one baseband gate at that voltage, which would take 30 us to move the gate by 1 mV, and 12 nA for the largest receive-gate PMOS, whose node is driven. Each further 0.1 V multiplies those currents by 5 to 14.

The frozen-quad common mode ranges from 0.68 V at slow_hot to 0.92 V at fast_cold, so TBUS follows it at each corner, as the datasheet's condition is written. A fixed window taken from typ (0.655 to 0.955 V) would put TBUS 0.27 V above the mixer output at slow_hot. That case was not run.

## Results

Every run is on the whole front end with the channel simulated from its extracted layout, as `signoff/karif.toml` sets, and test_control in kit cells.

| Run | Corner | Corner, test / receive (kHz) | Gain, test / receive (dB) | Corner error (%) | Gain error (dB) |
|---|---|---|---|---|---|
| tml_typ | typ | 4.655 / 4.655 | 5.887 / 5.889 | 0.008 | 0.0011 |
| tml_slow_hot | slow_hot | 3.772 / 3.772 | 5.183 / 5.184 | 0.0055 | 0.0009 |
| tml2_fast_cold | fast_cold | 5.713 / 5.713 | 6.428 / 6.429 | 0.0082 | 0.0012 |
| tml2_slow_cold | slow_cold | 4.636 / 4.636 | 6.578 / 6.579 | 0.0093 | 0.0012 |

I and Q read the same to the fourth digit. The typ and slow_hot runs used the earlier fixed guess for the mode lines, which converged there, and the others the guess that follows the mode. A guess changes only how the operating point is found.

The mode-change figures with test_control in kit cells come from single-corner runs (`signoff sim`, extracted channel, LO quad frozen):

| Run | Corner | Mixer common mode (V) | Gate error at release (mV) | Largest forward voltage (mV) | Settle hold after TEST (ns) |
|---|---|---|---|---|---|
| mc2_typ | typ | 0.804 | 0.19 | 86 | 465, 461 |
| mc2_slow_hot | slow_hot | 0.682 | 0.46 | 82 | 466, 461 |
| mc2_fast_cold | fast_cold | 0.921 | 0.14 | 85 | 465, 460 |

The hold runs from the TEST edge to the release: up to three cycles through the synchroniser, the drop and break cycles, then 16 cycles. An earlier run at typ with the LO running (mc_typ_standin2) had the mode inverters in place of test_control and drove the SETTLE pin itself from 20 ns before each TEST change to 0.36 us after it, with TBUS at 0.655 and 0.955 V. It read 0.31 mV at both releases and 83 and 98 mV of forward voltage, close to the frozen runs.
