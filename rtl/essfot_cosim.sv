// Vector wrapper of essfot_logic for ngspice d_cosim.
`timescale 1ns / 1ps

module essfot_cosim (
  input  logic [12:0] din,
  output logic [10:0] dout
);

  // INPUT ORDER: en clk trim_en trim[4:0] bias_ok ramp_done fb_low zcd_out zcd_timeout
  logic       bias_en, fb_en, sw_on, ramp_run, zcd_en, cal_done;
  logic [4:0] code;

  essfot_logic u_logic (
    .en          (din[12]),
    .clk         (din[11]),
    .trim_en     (din[10]),
    .trim        (din[9:5]),
    .bias_ok     (din[4]),
    .ramp_done   (din[3]),
    .fb_low      (din[2]),
    .zcd_out     (din[1]),
    .zcd_timeout (din[0]),
    .bias_en     (bias_en),
    .fb_en       (fb_en),
    .sw_on       (sw_on),
    .ramp_run    (ramp_run),
    .zcd_en      (zcd_en),
    .code        (code),
    .cal_done    (cal_done)
  );

  // OUTPUT DELAYS
  // Path delay from the typical 1.2 V standard-cell Liberty (0.1 ns slew, 5 to 10 fF load):
  // sg13g2_dfrbp_1 CLK to Q 0.24 ns, sg13g2_xor2_1 0.11 ns, sg13g2_or3_1 0.17 ns falling,
  // so about 0.5 ns. It sits in the delay parameter of the d_cosim model in each deck. Any
  // Verilog delay here lets Icarus run ahead of ngspice, and when ngspice then cuts its step
  // back past that time the shim reports a 'time reversal' error, which voids the run.

  // OUTPUT ORDER: bias_en fb_en sw_on ramp_run zcd_en code[4:0] cal_done
  assign dout = {bias_en, fb_en, sw_on, ramp_run, zcd_en, code, cal_done};

endmodule
