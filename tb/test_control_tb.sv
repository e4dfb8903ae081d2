// Self-checking testbench of test_control against a reference model
`timescale 1ns / 1ps

module test_control_tb;

  localparam real PERIOD = 22.727;
  localparam int RANDOM_CHANGES = 400;

  logic TEST = 1'b0;
  logic SETTLE = 1'b0;
  logic CLK = 1'b0;
  logic RST_N;
  logic en_rx, en_test, settle;

  test_control dut (.*);

  always #(PERIOD / 2) CLK = !CLK;

  integer seed = 20261222;
  int failures = 0;
  int checks = 0;

  // Reference model. It keeps a schedule of events by edge number since reset release
  // rather than a state machine: the levels TEST had at the last edges, the edge of the
  // last accepted change, and the mode it went to.
  int edges;
  bit first_sample, last_sample, earlier_sample;
  bit model_mode;
  int change_edge;
  int next_decision;

  always @(negedge RST_N) begin
    edges = 0;
    change_edge = -100;
    next_decision = 4;
  end

  always @(posedge CLK) if (RST_N === 1'b1) begin
    edges = edges + 1;
    if (edges == 1)
      first_sample = TEST;
    if (edges == 3)
      model_mode = first_sample;
    if (edges >= next_decision && earlier_sample != model_mode) begin
      model_mode = earlier_sample;
      change_edge = edges;
      next_decision = edges + 3;
    end
    earlier_sample = last_sample;
    last_sample = TEST;
  end

  function automatic bit [2:0] expected();
    bit rx, tst, hold;
    if (RST_N !== 1'b1)
      return {!TEST, TEST, SETTLE};
    if (edges < 3)
      return {!TEST, TEST, 1'b1};
    if (edges == change_edge + 1) begin
      rx = 1'b0;
      tst = 1'b0;
    end else if (edges == change_edge) begin
      rx = model_mode;
      tst = !model_mode;
    end else begin
      rx = !model_mode;
      tst = model_mode;
    end
    hold = edges < 16 || (edges >= change_edge && edges < change_edge + 18);
    return {rx, tst, SETTLE | hold};
  endfunction

  task automatic check(string where);
    bit [2:0] want;
    want = expected();
    checks++;
    if ({en_rx, en_test, settle} !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s at %t: en_rx en_test settle = %b%b%b, expected %b",
                 where, $time, en_rx, en_test, settle, want);
    end
  endtask

  // mid-cycle comparison, and no overlap of the enables at any time
  always @(negedge CLK) check("mid-cycle");

  always @(en_rx or en_test)
    if (en_rx === 1'b1 && en_test === 1'b1) begin
      failures++;
      $display("FAIL both enables high at %t", $time);
    end

  int enable_edges = 0;
  always @(en_rx or en_test) enable_edges++;

  // Pins move only in the first third after a falling edge, well away from the rising
  // edges, so the synchroniser samples one defined level and the model agrees with it.
  task automatic pin_slot();
    @(negedge CLK);
    #($urandom(seed) % 7 + 0.5);
  endtask

  task automatic set_pins(bit test, bit settle_pin);
    pin_slot();
    TEST = test;
    SETTLE = settle_pin;
    #0.1 check("pin change");
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge CLK);
  endtask

  task automatic reset_pulse(bit test);
    pin_slot();
    RST_N = 1'b0;
    TEST = test;
    #0.1 check("reset entry");
    pin_slot();
    RST_N = 1'b1;
    #0.1 check("reset release");
  endtask

  // reset with TEST steady: no enable may move from release until well after the hold
  task automatic steady_release(bit test);
    int moves;
    reset_pulse(test);
    moves = enable_edges;
    cycles(24);
    if (enable_edges != moves) begin
      failures++;
      $display("FAIL enables moved at reset release with TEST = %b", test);
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #0 RST_N = 1'b0;
    set_pins(1'b0, 1'b0);
    set_pins(1'b1, 1'b0);
    set_pins(1'b1, 1'b1);
    set_pins(1'b0, 1'b1);
    set_pins(1'b0, 1'b0);

    // reset with TEST low and high
    steady_release(1'b0);
    steady_release(1'b1);
    steady_release(1'b0);

    // mode changes both ways
    set_pins(1'b1, 1'b0);
    cycles(30);
    set_pins(1'b0, 1'b0);
    cycles(30);

    // a TEST pulse shorter than the sequence
    set_pins(1'b1, 1'b0);
    cycles(2);
    set_pins(1'b0, 1'b0);
    cycles(50);
    set_pins(1'b1, 1'b0);
    set_pins(1'b0, 1'b0);
    cycles(50);

    // SETTLE during a change
    set_pins(1'b1, 1'b1);
    cycles(3);
    set_pins(1'b1, 1'b0);
    cycles(5);
    set_pins(1'b1, 1'b1);
    cycles(20);
    set_pins(1'b1, 1'b0);
    cycles(5);

    // reset in the middle of a sequence, then in the middle of the hold
    set_pins(1'b0, 1'b0);
    cycles(3);
    reset_pulse(1'b0);
    cycles(30);
    set_pins(1'b1, 1'b0);
    cycles(10);
    reset_pulse(1'b1);
    cycles(30);

    // random pins
    repeat (RANDOM_CHANGES) begin
      set_pins($urandom(seed) % 2, $urandom(seed) % 4 == 0);
      cycles($urandom(seed) % 24);
      if ($urandom(seed) % 40 == 0) begin
        reset_pulse($urandom(seed) % 2);
        cycles($urandom(seed) % 20);
      end
    end
    cycles(30);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
