// Binary search of the timer DAC code against the calibration clock.
`timescale 1ns / 1ps

module calibrator #(
  parameter int WAIT_CYCLES = 256,
  parameter int SLOT_CYCLES = 8,
  parameter int RAMPS = 16,
  parameter int LONG_COUNT = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,    // asynchronous
  input  logic       ramp_done,  // asynchronous, ends a calibration ramp
  output logic       cal_ramp,
  output logic [4:0] code,
  output logic       cal_done
);

  typedef enum logic [1:0] {WAIT, SEARCH, DONE} state_t;

  state_t     state;
  logic [1:0] bias_sync;
  logic [8:0] wait_count;
  logic [2:0] slot_cycle;
  logic [3:0] ramp_index;
  logic [2:0] step;
  logic [6:0] edge_sum;
  logic [4:0] result;
  logic [4:0] weight;
  logic       ramp_start;

  // BIAS SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) bias_sync <= 2'b00;
    else        bias_sync <= {bias_sync[0], bias_ok};

  // SEARCH SEQUENCE
  assign weight = 5'd16 >> step;
  assign code = (state == SEARCH) ? result + weight - 5'd1 : result;
  assign cal_done = (state == DONE);
  assign ramp_start = (state == SEARCH) && (slot_cycle == 3'd0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= WAIT;
      wait_count <= '0;
      slot_cycle <= '0;
      ramp_index <= '0;
      step       <= '0;
      edge_sum   <= '0;
      result     <= '0;
    end else begin
      case (state)
        WAIT:
          if (bias_sync[1]) begin
            wait_count <= wait_count + 9'd1;
            if (wait_count == WAIT_CYCLES - 1) state <= SEARCH;
          end

        SEARCH: begin
          slot_cycle <= slot_cycle + 3'd1;

          // edges seen while the ramp still runs
          if (cal_ramp && slot_cycle != 3'd0) edge_sum <= edge_sum + 7'd1;

          if (slot_cycle == SLOT_CYCLES - 1) begin
            ramp_index <= ramp_index + 4'd1;
            if (ramp_index == RAMPS - 1) begin
              // still at least 500 ns long: the boundary lies above this trial
              if ((edge_sum + {6'd0, cal_ramp}) >= LONG_COUNT) result <= result + weight;
              edge_sum <= '0;
              step <= step + 3'd1;
              if (step == 3'd4) state <= DONE;
            end
          end
        end

        default: ;
      endcase
    end

  // CALIBRATION RAMP
  // Started on a clock edge and ended at once by ramp_done, so the count is floor(t / period).
  always_ff @(posedge clk or posedge ramp_done or negedge rst_n)
    if (!rst_n)                             cal_ramp <= 1'b0;
    else if (ramp_done)                     cal_ramp <= 1'b0;
    else if (ramp_start)                    cal_ramp <= 1'b1;
    else if (slot_cycle == SLOT_CYCLES - 1) cal_ramp <= 1'b0;

endmodule
