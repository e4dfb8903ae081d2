# rx_tran with the controller in kit cells

In CI the receive-mode decks take en_rx, en_test and settle from the inverter view of `karif_rx`, because test_control's 600 PSP transistors at the LO's 10 ps step make one rx_tran run take over an hour (`doc/failures/transient-logic-cost.md`). This record runs the same transient with the synthesised controller in kit cells (`benches/rx_tran_control.sp`, which shares its body with `benches/rx_tran.sp` and sets `control_view=1`). CLK runs at 44 MHz with 100 ps edges, RST_N is released at 20 ns, the controller's hold after reset ends at 369 ns, and SETTLE releases at 0.4 us, before the tone starts at 0.42 us.

## Results

`make controller-lo` was run on 2026-12-23 (run `clo`, four corners side by side, one thread each) on the circuit of commit d39b9cb, with the channel from its extraction and the other blocks as schematics. Each corner took 63 to 70 minutes of wall time. The inverter-view figures are rx_tran's from `.ci/run` at commit 257c37c, whose circuit and controller netlist are the same.

| Corner | Gain, kit cells | Gain, inverter view | Image rejection, kit cells | Image rejection, inverter view | Power, kit cells |
|---|---|---|---|---|---|
| typ | 30.235 dB | 30.235 dB | 91.7 dB | 91.7 dB | 14.59 mW |
| slow_hot | 28.072 dB | 28.072 dB | 107.3 dB | 106.2 dB | 11.46 mW |
| slow_cold | 29.888 dB | 29.889 dB | 95.2 dB | 94.9 dB | 10.13 mW |
| fast_cold | 31.198 dB | 31.199 dB | 81.4 dB | 82.7 dB | 18.59 mW |

The gain agrees within 0.001 dB at every corner. The image rejection differs by up to 1.3 dB at levels far above the 25 dB rows, which is the reltol of 1e-3 acting on a residue 80 dB down. At typ the clocked controller adds 13 uW to the 14.58 mW of the inverter view. The power row is set at typ alone, and the 18.59 mW at fast_cold is outside its scope. Every run passed rx_tran's window checks, so the baseband gates were at VCM and held no stored tone when the window opened.

The mismatch samples of `irr_mismatch` were not run with the kit cells. CI still runs the inverter view. No figure of this record fails, so it is not a row of `signoff/pending`. The record was not rerun after the limiter's output stage changed (commit 7146fc9).
