# Reset hand-over of test_control

Design review case 22: while RST_N is low the enables follow TEST, and the registers take over three edges after the release with the mode that the synchroniser sampled at the first edge. If TEST changes within those edges, the enables swap through the pins at once, then swap back when the registers take over, and only then run the break-before-make sequence to the new mode. Settle is closed throughout, so the baseband gates are held, but twice the receive and test gates change over with no cycle of both low.

For each attempt below, the self-checking bench `tb/test_control_tb.sv` was given a directed case for this (TEST changing zero to three edges after the release, both ways) and a monitor that fails when an enable rises out of reset before the other has been low for a cycle. The same case and monitor stand alone in `tb/test_control_handover_tb.sv`, with TEST moving 2 ns after the release and then between edges 1 and 2, 2 and 3, and 3 and 4. On the committed RTL and on its netlist it counts 10 overlaps: one swap when TEST moves before the first edge, and both swaps when it moves between edges 1 and 3, in both directions. The final state is right in every case. pytest runs the overlap count as a listed miss (`test_reset_handover_breaks_before_make`, expected to fail on an assertion) and requires no final-state error. They are not in `control_bench`, whose row would then fail, because no RTL that passes them has been found yet. Three attempts, each run on the RTL and on the synthesised netlist through `control_bench` (Icarus, zero-delay cell models):

1. A latch, transparent while RST_N is low, holds the mode at the release. The outputs show it until the registers take over, and the registers start from it, so a later TEST change goes through the sequence. RTL: 0 failures. Gate netlist: 7 failures, all "both enables high" at reset entry. When RST_N falls, the register select drops while the latch opens, and for a moment the outputs show the latch's old mode. Taking the pins straight to the outputs in reset removes that race, but the synthesised output logic then glitched on every TEST change in reset (53 failures).
2. Both enables are low from the release until the registers take over, so the release itself is a break. Any TEST change near it gives a drop and then one rise. The steady-release case of the bench was changed to expect that one drop and one rise. RTL: 0 failures. Gate netlist: 8 failures, all "both enables high" at zero width. They came at TEST changes in reset and at reset entry, where the pins drive the outputs. The committed RTL has the same direct paths. Its synthesised form takes both enables from one shared node, so its zero-delay netlist shows no overlap. The new form takes them from two nodes of equal depth, and the overlap shows at the delta step. Writing the expression differently (`ready ? rx_q : !TEST & !RST_N`) gave the same structure.
3. The same break at release, with the output select on RST_N itself and the enable registers reset to low, so that the registers alone hold the break until they take over (`RST_N ? rx_q : !TEST`). RTL: 0 failures in all three benches. Gate netlist: 7 failures, again zero-width overlaps at TEST changes in reset. Synthesis made en_test a mux2 cell and en_rx an o21ai with a nand2 in front of it, so the two outputs still come from different cells.

All three attempts were reverted and the committed RTL is unchanged. The pattern is the same each time. The direct pin path in reset swaps the enables with no break in any form of the RTL. Whether the zero-delay netlist shows an overlap depends on which cells synthesis picks for the two outputs. The netlist has not been run with the cells' own delays, under which the committed form's two paths would also have some skew. The row `control_reset_handover` stays in `signoff/pending`.

Next to try: a non-overlapping pair at the outputs (each enable gated by the other's complement), which makes break-before-make hold in reset too, whatever the cell delays. It closes a combinational loop that the flow's timing must be told about.
