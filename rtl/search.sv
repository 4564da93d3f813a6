// Successive-approximation band search of the CCO coarse code against the reference clock.
`timescale 1ns/1ps

module search #(
  parameter int GATE_PERIODS = 8,   // f periods in one count
  parameter int TARGET = 23,        // ref_clk cycles in the gate at the typical lock (23.4)
  parameter int START_WAIT = 72,    // ref_clk cycles for bias, CCO start-up and the VINT preset
  parameter int SETTLE_WAIT = 4,    // ref_clk cycles after each trial code change
  parameter int TIMEOUT = 255,      // ref_clk cycles before a missing f counts as too slow
  parameter int READY_DELAY = 256   // ref_clk cycles from loop_en to ready
) (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       f,
  output logic [5:0] coarse,
  output logic       loop_en,
  output logic       ready
);

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       rstn;

  always_ff @(posedge ref_clk or negedge en)
    if (!en) reset_pipe <= 2'b00;
    else     reset_pipe <= {reset_pipe[0], 1'b1};

  assign rstn = reset_pipe[1];

  // F DOMAIN GATE
  // The f-domain flops are cleared asynchronously whenever arm is low, so that
  // every step starts from a clean gate even when f has stopped.
  logic       arm;
  logic [1:0] arm_pipe;
  logic [7:0] f_count;
  logic       gate;
  logic       gate_done;

  always_ff @(posedge f or negedge arm)
    if (!arm) arm_pipe <= 2'b00;
    else      arm_pipe <= {arm_pipe[0], 1'b1};

  always_ff @(posedge f or negedge arm)
    if (!arm) begin
      f_count   <= '0;
      gate      <= 1'b0;
      gate_done <= 1'b0;
    end else if (arm_pipe[1] && !gate_done) begin
      if (!gate) begin
        gate    <= 1'b1;
        f_count <= '0;
      end else if (f_count == 8'(GATE_PERIODS - 1)) begin
        gate      <= 1'b0;
        gate_done <= 1'b1;
      end else begin
        f_count <= f_count + 8'd1;
      end
    end

  // GATE SYNCHRONISER
  logic [1:0] gate_pipe;

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) gate_pipe <= 2'b00;
    else       gate_pipe <= {gate_pipe[0], gate};

  // SEARCH STATE MACHINE
  typedef enum logic [2:0] {WAIT_START, TRIAL, MEASURE, LOCK, DONE} state_t;

  state_t     state;
  logic [2:0] bit_index;
  logic [7:0] wait_count;
  logic [7:0] elapsed;
  logic [7:0] ref_count;
  logic       gate_seen;
  logic [8:0] ready_count;

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) begin
      state       <= WAIT_START;
      bit_index   <= 3'd5;
      wait_count  <= '0;
      elapsed     <= '0;
      ref_count   <= '0;
      gate_seen   <= 1'b0;
      ready_count <= '0;
      arm         <= 1'b0;
      coarse      <= '0;
      loop_en     <= 1'b0;
      ready       <= 1'b0;
    end else begin
      case (state)
        WAIT_START: begin
          wait_count <= wait_count + 8'd1;
          if (wait_count == 8'(START_WAIT - 1)) begin
            wait_count        <= '0;
            coarse[bit_index] <= 1'b1;
            state             <= TRIAL;
          end
        end

        TRIAL: begin
          wait_count <= wait_count + 8'd1;
          if (wait_count >= 8'(SETTLE_WAIT - 1) && !gate_pipe[1]) begin
            wait_count <= '0;
            elapsed    <= '0;
            ref_count  <= '0;
            gate_seen  <= 1'b0;
            arm        <= 1'b1;
            state      <= MEASURE;
          end
        end

        MEASURE: begin
          if (elapsed != 8'(TIMEOUT)) elapsed <= elapsed + 8'd1;
          if (gate_pipe[1]) begin
            gate_seen <= 1'b1;
            if (ref_count != 8'hff) ref_count <= ref_count + 8'd1;
          end

          if ((gate_seen && !gate_pipe[1]) || elapsed == 8'(TIMEOUT)) begin
            arm <= 1'b0;

            // too slow or no f at all: keep the trial bit
            if (ref_count <= 8'(TARGET) && elapsed != 8'(TIMEOUT))
              coarse[bit_index] <= 1'b0;

            if (bit_index == 3'd0) begin
              state <= LOCK;
            end else begin
              bit_index             <= bit_index - 3'd1;
              coarse[bit_index - 1] <= 1'b1;
              state                 <= TRIAL;
            end
          end
        end

        LOCK: begin
          loop_en     <= 1'b1;
          ready_count <= '0;
          state       <= DONE;
        end

        default: begin
          if (ready_count == 9'(READY_DELAY - 1)) ready <= 1'b1;
          else ready_count <= ready_count + 9'd1;
        end
      endcase
    end

endmodule
