// Vector wrapper of essfot_logic for ngspice d_cosim.
`timescale 1ns / 1ps

module essfot_cosim (
  input  logic [11:0] din,
  output logic [10:0] dout
);

  // INPUT ORDER: en clk trim_en trim[4:0] bias_ok ramp_done fb_low zcd_out
  logic       bias_en, fb_en, sw_on, ramp_run, zcd_en, cal_done;
  logic [4:0] code;

  essfot_logic u_logic (
    .en        (din[11]),
    .clk       (din[10]),
    .trim_en   (din[9]),
    .trim      (din[8:4]),
    .bias_ok   (din[3]),
    .ramp_done (din[2]),
    .fb_low    (din[1]),
    .zcd_out   (din[0]),
    .bias_en   (bias_en),
    .fb_en     (fb_en),
    .sw_on     (sw_on),
    .ramp_run  (ramp_run),
    .zcd_en    (zcd_en),
    .code      (code),
    .cal_done  (cal_done)
  );

  // OUTPUT ORDER: bias_en fb_en sw_on ramp_run zcd_en code[4:0] cal_done
  // The 10 ps delay places every output event after the input event that caused it.
  assign #0.01 dout = {bias_en, fb_en, sw_on, ramp_run, zcd_en, code, cal_done};

endmodule
