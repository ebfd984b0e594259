// ============================================================================
// lufbal_sequencer.sv     Threshold trim sequencer for the comparator
// ============================================================================
// One tick a nanosecond: the Icarus shim reports a step that ngspice rejects
// and retries as a time reversal whenever it exceeds one tick.
`timescale 1ns/1ns

// Keep one input vector and one output vector, because the d_cosim wrapper
// made by vlnggen reorders separate ports.
module lufbal_sequencer (
  input  logic [3:0]  in,
  output logic [42:0] out
);

  // ==========================================================================
  // Port unpacking
  // ==========================================================================

  logic clk, rst_n, test, dout;
  assign {rst_n, test, dout, clk} = in;

  logic       done, tie, trim;
  logic [7:0] code;
  logic [15:0] col, row;
  assign out = {done, tie, trim, code, col, row};

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam logic [9:0] POWER_UP_WAIT = 10'd511;
  localparam logic [9:0] TEST_WAIT     = 10'd15;
  localparam logic [7:0] MID_CODE      = 8'd128;
  localparam logic [7:0] MARGIN        = 8'd4;
  localparam logic [2:0] MAX_SEARCHES  = 3'd4;

  typedef enum logic [1:0] {
    WAITING   = 2'd0,
    SEARCHING = 2'd1,
    FINISHED  = 2'd2
  } state_type;

  // ==========================================================================
  // Clock gate
  // ==========================================================================

  // Latch the enable while clk is low so the gated clock cannot glitch.
  // TEST reopens the gate, so a finished sequencer still sees TEST rise.
  logic enable, enable_latched, gated_clock;
  state_type state;

  assign enable = (state != FINISHED) || test;

  always_latch begin
    if (!rst_n)
      enable_latched = 1'b1;
    else if (!clk)
      enable_latched = enable;
  end

  assign gated_clock = clk & enable_latched;

  // ==========================================================================
  // Search arithmetic
  // ==========================================================================

  logic [9:0] count;
  logic [2:0] bit_index;
  logic [1:0] phase;
  logic [2:0] searches;
  logic [7:0] previous;
  logic [7:0] decided;
  logic [7:0] difference;
  logic [8:0] raised;
  logic       agreed;

  // dout = 1 keeps the trial bit
  always_comb begin
    decided = code;
    if (!dout)
      decided[bit_index] = 1'b0;
  end

  assign difference = (decided > previous) ? decided - previous : previous - decided;
  assign agreed     = (searches != 3'd0) && (difference <= 8'd1);
  assign raised     = {1'b0, decided} + {1'b0, MARGIN};

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  always_ff @(posedge gated_clock or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAITING;
      count     <= POWER_UP_WAIT;
      bit_index <= 3'd7;
      phase     <= 2'd0;
      searches  <= 3'd0;
      previous  <= MID_CODE;
      code      <= MID_CODE;
      trim      <= 1'b0;
      tie       <= 1'b1;
      done      <= 1'b0;
    end else if (test) begin
      state     <= WAITING;
      count     <= TEST_WAIT;
      bit_index <= 3'd7;
      phase     <= 2'd0;
      searches  <= 3'd0;
      previous  <= MID_CODE;
      code      <= MID_CODE;
      trim      <= 1'b0;
      tie       <= 1'b1;
      done      <= 1'b0;
    end else begin
      case (state)

        WAITING: begin
          if (count == 10'd0) begin
            state     <= SEARCHING;
            code      <= MID_CODE;
            bit_index <= 3'd7;
            phase     <= 2'd0;
            trim      <= 1'b1;
          end else begin
            count <= count - 10'd1;
          end
        end

        // The preamplifier settles a code step for two cycles, so the
        // comparator's decision is taken at the second edge after a code
        // change. Its register updates on the falling edge, and dout is read
        // at the third edge.
        SEARCHING: begin
          phase <= (phase == 2'd2) ? 2'd0 : phase + 2'd1;
          if (phase == 2'd2) begin
            if (bit_index != 3'd0) begin
              code      <= decided | (8'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end else if (agreed || searches == MAX_SEARCHES - 3'd1) begin
              state <= FINISHED;
              code  <= raised[8] ? 8'd255 : raised[7:0];
              trim  <= 1'b0;
              tie   <= 1'b0;
              done  <= 1'b1;
            end else begin
              previous  <= decided;
              searches  <= searches + 3'd1;
              code      <= MID_CODE;
              bit_index <= 3'd7;
            end
          end
        end

        FINISHED: ;

        default: state <= WAITING;

      endcase
    end
  end

  // ==========================================================================
  // Folded string decode
  // ==========================================================================

  // Odd rows run backwards along the folded string.
  assign row = 16'd1 << code[7:4];
  assign col = code[4] ? (16'd1 << (4'd15 - code[3:0])) : (16'd1 << code[3:0]);

endmodule

// ============================================================================
// Co-simulation top
// ============================================================================

// The ngspice Icarus shim passes at most 32 bits a port, so the 43-bit output
// is split in two for d_cosim. The node list keeps the same bit order.
module lufbal_sequencer_cosim (
  input  logic [3:0]  in,
  output logic [10:0] status,
  output logic [31:0] select
);

  lufbal_sequencer sequencer (
    .in  (in),
    .out ({status, select})
  );

endmodule
