// Clock-free pulse sequencer of the power switch and the diode-end detector.
`timescale 1ns / 1ps

module sequencer (
  input  logic rst_n,
  input  logic ready,        // bias up, code valid, no calibration ramp
  input  logic fb_low,
  input  logic ramp_done,
  input  logic zcd_out,
  input  logic zcd_timeout,  // asynchronous, high from 20 to 50 us into a phase until zcd_en falls
  output logic sw_on,
  output logic zcd_en
);

  logic start;
  logic pulse_phase;
  logic seen_phase;
  logic done_phase;
  logic seen_high;
  logic release_wait;

  // SWITCH ON
  // ramp_done stays high until the timer has reset, so a pulse that starts on its fall
  // starts from an empty C1.
  assign start = rst_n && ready && fb_low && !ramp_done && !sw_on && !zcd_en;

  ramp_toggle u_on (.rst_n(rst_n), .start(start), .ramp_done(ramp_done), .ramp(sw_on));

  // DETECTOR PHASE
  // Phases are toggles, not set-reset pairs, so no reset path loops back on itself.
  always_ff @(negedge sw_on or negedge rst_n)
    if (!rst_n) pulse_phase <= 1'b0;
    else        pulse_phase <= !pulse_phase;

  always_ff @(posedge zcd_out or negedge rst_n)
    if (!rst_n) seen_phase <= 1'b0;
    else        seen_phase <= pulse_phase;

  // The end counts only after the detector has seen LX above VOUT in this phase. The
  // timeout ends a phase in which a diode still conducts after a restart from VOUT below
  // VIN, or in which the detector never reports LX above VOUT. A timeout still high when
  // the next phase begins would mask that phase's release edge; it falls within tens of ns
  // of zcd_en, well inside the next on-time.
  assign seen_high = (seen_phase == pulse_phase);
  assign release_wait = (seen_high && !zcd_out) || zcd_timeout;

  always_ff @(posedge release_wait or negedge rst_n)
    if (!rst_n) done_phase <= 1'b0;
    else        done_phase <= pulse_phase;

  assign zcd_en = pulse_phase ^ done_phase;

endmodule
