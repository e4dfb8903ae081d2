// Reset hand-over of test_control with TEST moving just after the release
`timescale 1ns / 1ps

module test_control_handover_tb;

  localparam real PERIOD = 22.727;

  logic TEST = 1'b0;
  logic SETTLE = 1'b0;
  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic en_rx, en_test, settle;

  test_control dut (.*);

  always #(PERIOD / 2) CLK = !CLK;

  int overlaps = 0;
  int final_errors = 0;
  realtime rx_low_since = 0.0;
  realtime test_low_since = 0.0;

  // out of reset, an enable rises only after the other has been low for a cycle
  always @(negedge en_rx) rx_low_since = $realtime;
  always @(negedge en_test) test_low_since = $realtime;
  // #0 lets a fall of the other enable in the same step record its time first
  always @(posedge en_rx) #0
    if (RST_N === 1'b1 && (en_test !== 1'b0 || $realtime - test_low_since < 0.9 * PERIOD)) begin
      overlaps++;
      $display("FAIL en_rx rose at %t with no cycle of both low", $time);
    end
  always @(posedge en_test) #0
    if (RST_N === 1'b1 && (en_rx !== 1'b0 || $realtime - rx_low_since < 0.9 * PERIOD)) begin
      overlaps++;
      $display("FAIL en_test rose at %t with no cycle of both low", $time);
    end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int delay = 0; delay < 4; delay++)
      for (int level = 0; level < 2; level++) begin
        // release, then TEST to the other level
        @(negedge CLK) RST_N = 1'b0;
        TEST = level;
        repeat (4) @(posedge CLK);
        @(negedge CLK) #3 RST_N = 1'b1;
        // before the first edge, then between edges 1 and 2, 2 and 3, 3 and 4
        if (delay == 0)
          #2 TEST = !level;
        else begin
          repeat (delay) @(posedge CLK);
          @(negedge CLK) #3 TEST = !level;
        end
        repeat (30) @(posedge CLK);
        if (en_rx !== !TEST || en_test !== TEST) begin
          final_errors++;
          $display("FAIL enables %b%b after the hand-over with TEST = %b", en_rx, en_test, TEST);
        end
      end
    $display("overlaps = %0d", overlaps);
    $display("final_errors = %0d", final_errors);
    $finish;
  end

endmodule
