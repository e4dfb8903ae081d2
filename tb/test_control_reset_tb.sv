// Reset test of test_control: no unknown output in reset, without and with a clock, and after release
`timescale 1ns / 1ps

module test_control_reset_tb;

  localparam real PERIOD = 22.727;

  logic TEST = 1'b0;
  logic SETTLE = 1'b0;
  logic CLK = 1'b0;
  logic RST_N;
  logic en_rx, en_test, settle;
  bit clock_on = 1'b0;

  test_control dut (.*);

  always #(PERIOD / 2) if (clock_on) CLK = !CLK;

  integer seed = 4417;
  int unknown = 0;
  int samples = 0;

  task automatic sample(string where);
    samples++;
    if ((^{en_rx, en_test, settle}) === 1'bx) begin
      unknown++;
      if (unknown <= 20)
        $display("UNKNOWN %s at %t: en_rx en_test settle = %b%b%b",
                 where, $time, en_rx, en_test, settle);
    end
  endtask

  // every pin combination in reset
  task automatic walk_pins(string where);
    for (int code = 0; code < 8; code++) begin
      #3 {TEST, SETTLE} = code[1:0];
      #1 sample(where);
    end
  endtask

  always @(negedge CLK) if (RST_N === 1'b1) sample("running");

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #0 RST_N = 1'b0;

    // no clock, as in the .op, .ac and .noise decks
    walk_pins("reset, no clock");

    // clock running in reset
    clock_on = 1'b1;
    walk_pins("reset, clock running");

    // release with TEST low, then high, then random pins
    for (int level = 0; level < 2; level++) begin
      @(negedge CLK) RST_N = 1'b0;
      TEST = level;
      #2 sample("reset entry");
      @(negedge CLK) #3 RST_N = 1'b1;
      repeat (30) @(posedge CLK);
    end
    repeat (200) begin
      @(negedge CLK) #($urandom(seed) % 6 + 0.5);
      {TEST, SETTLE} = $urandom(seed);
      repeat ($urandom(seed) % 20) @(posedge CLK);
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
