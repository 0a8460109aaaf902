// Timer ramp flag of the clock-free logic: raised by a rising start, ended by the rise of
// ramp_done.
`timescale 1ns / 1ps

module ramp_toggle (
  input  logic rst_n,
  input  logic start,
  input  logic ramp_done,
  output logic ramp
);

  logic set_phase;
  logic end_phase;

  // The flag is the XOR of two toggles, so ramp_done ends it as a clock edge and never as a
  // reset that the next start would release, and no flip-flop has two asynchronous loads.
  always_ff @(posedge start or negedge rst_n)
    if (!rst_n) set_phase <= 1'b0;
    else        set_phase <= !end_phase;

  always_ff @(posedge ramp_done or negedge rst_n)
    if (!rst_n) end_phase <= 1'b0;
    else        end_phase <= set_phase;

  assign ramp = set_phase ^ end_phase;

endmodule
