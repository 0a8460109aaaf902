// Binary search of the timer DAC code against the calibration clock.
`timescale 1ns / 1ps

module calibrator #(
  parameter int WAIT_CYCLES = 96,
  parameter int SLOT_CYCLES = 5,
  parameter int RAMPS = 16,
  parameter int LONG_COUNT = 64,
  parameter int SYNC_CYCLES = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,    // asynchronous
  input  logic       ramp_done,  // asynchronous, ends a calibration ramp
  output logic       cal_ramp,
  output logic [4:0] code,
  output logic       cal_done
);

  localparam int WAIT_BITS = $clog2(WAIT_CYCLES + 1);
  localparam int SLOT_BITS = $clog2(SLOT_CYCLES);
  localparam int SUM_BITS = $clog2(RAMPS * (SLOT_CYCLES - 1) + 1);
  localparam int DRAIN_BITS = $clog2(SYNC_CYCLES + 1);

  typedef enum logic [2:0] {WAIT, SEARCH, DRAIN, SETTLE, DONE} state_t;

  state_t                 state;
  logic [1:0]             bias_sync;
  logic                   ramp_sample;  // first stage, may go metastable
  logic [SYNC_CYCLES-2:0] ramp_sync;
  logic [WAIT_BITS-1:0]   wait_count;
  logic [SLOT_BITS-1:0]   slot_cycle;
  logic [DRAIN_BITS-1:0]  drain_cycle;
  logic [3:0]             ramp_index;
  logic [2:0]             step;
  logic [SUM_BITS-1:0]    edge_sum;
  logic [4:0]             result;
  logic [4:0]             weight;
  logic                   ramp_start;
  logic                   slot_end;
  logic                   slot_run;
  logic                   ended;
  logic                   running;   // the ramp's state at an edge SYNC_CYCLES ago
  logic                   decide;

  // BIAS SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) bias_sync <= 2'b00;
    else        bias_sync <= {bias_sync[0], bias_ok};

  // RAMP SYNCHRONISER
  // cal_ramp is sampled once an edge and only the last stage is counted, so every bit of the
  // sum sees one settled value. The count then lags the ramp by SYNC_CYCLES at its start and
  // at its end alike and stays floor(t / period), so the decision stays at LONG_COUNT.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ramp_sample <= 1'b0;
      ramp_sync   <= '0;
    end else begin
      ramp_sample <= cal_ramp;
      ramp_sync   <= (SYNC_CYCLES - 1)'({ramp_sync, ramp_sample});
    end

  assign running = ramp_sync[SYNC_CYCLES-2];

  // SEARCH SEQUENCE
  assign weight = 5'd16 >> step;
  assign code = (state == SEARCH || state == DRAIN) ? result + weight - 5'd1 : result;
  assign cal_done = (state == DONE);
  assign ramp_start = (state == SEARCH) && (slot_cycle == '0);
  assign slot_end = (state == SEARCH) && (slot_cycle == SLOT_BITS'(SLOT_CYCLES - 1));
  assign decide = (state == DRAIN) && (drain_cycle == DRAIN_BITS'(SYNC_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= WAIT;
      wait_count  <= '0;
      slot_cycle  <= '0;
      drain_cycle <= '0;
      ramp_index  <= '0;
      step        <= '0;
      edge_sum    <= '0;
      result      <= '0;
    end else begin
      case (state)
        WAIT:
          if (bias_sync[1]) begin
            wait_count <= wait_count + 1'b1;
            if (wait_count == WAIT_BITS'(WAIT_CYCLES - 1)) state <= SEARCH;
          end

        SEARCH: begin
          slot_cycle <= slot_end ? '0 : slot_cycle + 1'b1;
          edge_sum <= edge_sum + running;
          if (slot_end) begin
            ramp_index <= ramp_index + 4'd1;
            if (ramp_index == 4'(RAMPS - 1)) state <= DRAIN;
          end
        end

        // The last ramp's final edges are still in the synchroniser when its slot ends, so the
        // next trial code waits for them.
        DRAIN: begin
          drain_cycle <= drain_cycle + 1'b1;
          edge_sum <= edge_sum + running;
          if (decide) begin
            // still at least 500 ns long: the boundary lies above this trial
            if ((edge_sum + running) >= LONG_COUNT) result <= result + weight;
            edge_sum <= '0;
            drain_cycle <= '0;
            step <= step + 3'd1;
            if (step == 3'd4) state <= SETTLE;
            else              state <= SEARCH;
          end
        end

        // One idle cycle lets the final code reach the DAC before the first pulse can start.
        SETTLE: state <= DONE;

        default: ;
      endcase
    end

  // CALIBRATION RAMP
  // Started on a clock edge and ended at once by ramp_done, so the count is floor(t / period).
  // A ramp still running at the last edge of its slot is ended there and resets for one period.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)          slot_run <= 1'b0;
    else if (ramp_start) slot_run <= 1'b1;
    else if (slot_end)   slot_run <= 1'b0;

  // Held clear between slots, so it is released a period before the next ramp starts.
  always_ff @(posedge ramp_done or negedge slot_run)
    if (!slot_run) ended <= 1'b0;
    else           ended <= 1'b1;

  assign cal_ramp = slot_run && !ended;

endmodule
