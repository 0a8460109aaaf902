// Clock-free pulse sequencer of the power switch and the diode-end detector.
`timescale 1ns / 1ps

module sequencer #(
  parameter int TIMEOUT_RAMPS = 64
) (
  input  logic rst_n,
  input  logic ready,      // bias up, code valid, no calibration ramp
  input  logic fb_low,
  input  logic ramp_done,
  input  logic zcd_out,
  output logic sw_on,
  output logic wait_ramp,
  output logic zcd_en
);

  logic       start;
  logic       wait_start;
  logic       pulse_phase;
  logic       seen_phase;
  logic       done_phase;
  logic       seen_high;
  logic       release_wait;
  logic [6:0] wait_ramps;
  logic       timeout;

  // SWITCH ON
  // ramp_done stays high until the timer has reset, so a pulse that starts on its fall
  // starts from an empty C1. A wait ramp still running holds the start off until it ends.
  assign start = rst_n && ready && fb_low && !ramp_done && !sw_on && !zcd_en && !wait_ramp;

  ramp_toggle u_on (.rst_n(rst_n), .start(start), .ramp_done(ramp_done), .ramp(sw_on));

  // DETECTOR PHASE
  // Phases are toggles, not set-reset pairs, so no reset path loops back on itself.
  always_ff @(negedge sw_on or negedge rst_n)
    if (!rst_n) pulse_phase <= 1'b0;
    else        pulse_phase <= !pulse_phase;

  always_ff @(posedge zcd_out or negedge rst_n)
    if (!rst_n) seen_phase <= 1'b0;
    else        seen_phase <= pulse_phase;

  // The end counts only after the detector has seen LX above VOUT in this phase.
  assign seen_high = (seen_phase == pulse_phase);
  assign release_wait = (seen_high && !zcd_out) || timeout;

  always_ff @(posedge release_wait or negedge rst_n)
    if (!rst_n) done_phase <= 1'b0;
    else        done_phase <= pulse_phase;

  assign zcd_en = pulse_phase ^ done_phase;

  // WAIT RAMPS
  // Back-to-back timer ramps time the wait, so a diode that still conducts after a
  // restart from VOUT below VIN cannot hold the detector phase for ever. Each ramp
  // starts on the fall of ramp_done, once the timer has reset, and runs to its own
  // ramp_done even when the detector releases meanwhile.
  assign wait_start = zcd_en && !ramp_done && !timeout;

  ramp_toggle u_wait (.rst_n(rst_n), .start(wait_start), .ramp_done(ramp_done), .ramp(wait_ramp));

  always_ff @(posedge ramp_done or negedge zcd_en)
    if (!zcd_en)       wait_ramps <= '0;
    else if (!timeout) wait_ramps <= wait_ramps + 7'd1;

  assign timeout = (wait_ramps == 7'(TIMEOUT_RAMPS));

endmodule
