// Enable, trim override and the two halves of the ESSFOT control logic.
`timescale 1ns / 1ps

module essfot_logic #(
  parameter int SLOT_CYCLES = 5,
  parameter int WAIT_CYCLES = 96,  // ramps settle within 70 cycles of bias_ok at ss_cold
  parameter int SETTLE_RAMPS = 24  // trim mode: at least 12 us of ramps, as long as the calibration wait
) (
  input  logic       en,
  input  logic       clk,
  input  logic       trim_en,
  input  logic [4:0] trim,
  input  logic       bias_ok,
  input  logic       ramp_done,
  input  logic       fb_low,
  input  logic       zcd_out,
  input  logic       zcd_timeout,
  output logic       bias_en,
  output logic       fb_en,
  output logic       sw_on,
  output logic       ramp_run,
  output logic       zcd_en,
  output logic [4:0] code,
  output logic       cal_done
);

  logic       cal_ramp;
  logic [4:0] cal_code;
  logic       cal_finished;
  logic       cal_rst_n;
  logic       ready;
  logic       settle_start;
  logic       settle_ramp;
  logic [4:0] settle_ramps;
  logic       settled;

  assign bias_en = en;
  assign fb_en = en;

  // CALIBRATION
  assign cal_rst_n = en && !trim_en;

  calibrator #(
    .WAIT_CYCLES (WAIT_CYCLES),
    .SLOT_CYCLES (SLOT_CYCLES)
  ) u_calibrator (
    .clk       (clk),
    .rst_n     (cal_rst_n),
    .bias_ok   (bias_ok),
    .ramp_done (ramp_done),
    .cal_ramp  (cal_ramp),
    .code      (cal_code),
    .cal_done  (cal_finished)
  );

  assign code = trim_en ? trim : cal_code;
  assign cal_done = en && (trim_en || cal_finished);

  // TRIM-MODE SETTLING
  // bias_ok rises at half of the core current, so the DAC current is still rising then. In
  // trim mode there is no calibration wait, and the first pulse of a start-up ran 2.3 to 4.7
  // times its on-time. Back-to-back clock-free timer ramps hold pulses off for at least
  // 12 us, the calibration wait; a ramp run on a low current only lasts longer.
  assign settle_start = en && trim_en && bias_ok && !settled && !ramp_done;
  ramp_toggle u_settle (.rst_n(en), .start(settle_start), .ramp_done(ramp_done), .ramp(settle_ramp));
  always_ff @(posedge ramp_done or negedge en)
    if (!en)                                  settle_ramps <= '0;
    else if (settle_ramp && !settled)         settle_ramps <= settle_ramps + 5'd1;
  assign settled = (settle_ramps == 5'(SETTLE_RAMPS));

  // PULSES
  // bias_ok gates pulses in both modes, so a pulse always has DAC current to end it.
  assign ready = bias_ok && cal_done && !cal_ramp && (settled || !trim_en) && !settle_ramp;

  sequencer u_sequencer (
    .rst_n       (en),
    .ready       (ready),
    .fb_low      (fb_low),
    .ramp_done   (ramp_done),
    .zcd_out     (zcd_out),
    .zcd_timeout (zcd_timeout),
    .sw_on       (sw_on),
    .zcd_en      (zcd_en)
  );

  assign ramp_run = sw_on || cal_ramp || settle_ramp;

endmodule
