// Mode controller of the Karif front end. TEST is synchronised on CLK, and every change of the
// synchronised mode runs one sequence: settle closes, the old enable drops, both enables stay low
// for a cycle, the new enable rises and settle holds for 16 more cycles. SETTLE is ORed into
// settle. While RST_N is low the outputs follow the pins, so decks without a clock get a mode.
module test_control (
  input  logic TEST,
  input  logic SETTLE,
  input  logic CLK,
  input  logic RST_N,
  output logic en_rx,
  output logic en_test,
  output logic settle
);

  localparam int HOLD_CYCLES = 16;

  // The registers take over three edges after reset release, so the hold count starts
  // three short and settle still falls on the 16th edge after release.
  localparam logic [4:0] HOLD_AT_RESET = 5'(HOLD_CYCLES - 3);

  localparam logic [1:0] STEADY = 2'd0;
  localparam logic [1:0] DROP   = 2'd1;
  localparam logic [1:0] BREAK  = 2'd2;

  logic [2:0] release_sync;
  logic       ready;
  logic       test_meta;
  logic       test_sync;
  logic       mode;
  logic [1:0] step;
  logic [4:0] hold;
  logic       rx_q;
  logic       test_q;

  // reset release
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      release_sync <= '0;
    else
      release_sync <= {release_sync[1:0], 1'b1};

  assign ready = release_sync[2];

  // TEST synchroniser
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= TEST;
      test_sync <= test_meta;
    end

  // mode sequence
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      mode   <= 1'b0;
      step   <= STEADY;
      hold   <= HOLD_AT_RESET;
      rx_q   <= 1'b1;
      test_q <= 1'b0;
    end else if (!ready) begin
      // Take the synchronised mode directly at hand-over, so a level held through
      // reset sees no sequence and no glitch.
      if (release_sync[1]) begin
        mode   <= test_sync;
        rx_q   <= !test_sync;
        test_q <= test_sync;
      end
    end else begin
      case (step)
        DROP: begin
          rx_q   <= 1'b0;
          test_q <= 1'b0;
          step   <= BREAK;
        end
        BREAK: begin
          rx_q   <= !mode;
          test_q <= mode;
          hold   <= 5'(HOLD_CYCLES);
          step   <= STEADY;
        end
        default: begin
          if (test_sync != mode) begin
            mode <= test_sync;
            step <= DROP;
          end
          if (hold != 0)
            hold <= hold - 1'b1;
        end
      endcase
    end

  // outputs
  assign en_rx   = ready ? rx_q : !TEST;
  assign en_test = ready ? test_q : TEST;
  assign settle  = SETTLE | (RST_N & (!ready | step != STEADY | hold != 0));

endmodule
