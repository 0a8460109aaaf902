// Enable, trim override and the two halves of the ESSFOT control logic.
`timescale 1ns / 1ps

module essfot_logic #(
  parameter int SLOT_CYCLES = 5,
  parameter int WAIT_CYCLES = 96  // ramps settle within 70 cycles of bias_ok at ss_cold
) (
  input  logic       en,
  input  logic       clk,
  input  logic       trim_en,
  input  logic [4:0] trim,
  input  logic       bias_ok,
  input  logic       ramp_done,
  input  logic       fb_low,
  input  logic       zcd_out,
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
  logic       wait_ramp;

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

  // PULSES
  // bias_ok gates pulses in both modes, so a pulse always has DAC current to end it.
  assign ready = bias_ok && cal_done && !cal_ramp;

  sequencer u_sequencer (
    .rst_n     (en),
    .ready     (ready),
    .fb_low    (fb_low),
    .ramp_done (ramp_done),
    .zcd_out   (zcd_out),
    .sw_on     (sw_on),
    .wait_ramp (wait_ramp),
    .zcd_en    (zcd_en)
  );

  assign ramp_run = sw_on || cal_ramp || wait_ramp;

endmodule
