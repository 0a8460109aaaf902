// Self-checking bench of essfot_logic around a behavioural timer and detector.
`timescale 1ns / 1ps

module logic_tb;

  localparam real CLK_PERIOD = 125.0;
  localparam real TARGET_NS = 500.0;

  logic       en;  // unknown until the reset test drives it
  logic       clk = 1'b0;
  logic       trim_en = 1'b0;
  logic [4:0] trim = 5'd0;
  logic       bias_ok = 1'b0;
  logic       ramp_done = 1'b0;
  logic       fb_low = 1'b0;
  logic       zcd_out = 1'b0;
  logic       bias_en, fb_en, sw_on, ramp_run, zcd_en, cal_done;
  logic [4:0] code;

  int  failures = 0;
  int  unknown_outputs = 0;
  int  cases = 0;
  real t_code13 = 500.0;
  real clk_phase = 0.0;
  real wait_start = 0.0;
  bit  clk_run = 1'b0;
  bit  auto_detector = 1'b0;

  essfot_logic dut (.*);

  // CLOCK
  always begin
    wait (clk_run);
    #(clk_phase);
    while (clk_run) begin
      clk = 1'b1;
      #(CLK_PERIOD / 2);
      clk = 1'b0;
      #(CLK_PERIOD / 2);
    end
  end

  // BEHAVIOURAL TIMER
  function automatic real ramp_ns(input logic [4:0] value);
    return t_code13 * 57.0 / (44.0 + value);
  endfunction

  always @(posedge ramp_run) begin : ramp
    real length;
    length = ramp_ns(code);
    fork
      begin
        #(length);
        if (ramp_run) ramp_done = 1'b1;
      end
      begin
        @(negedge ramp_run);
      end
    join_any
    disable fork;
  end

  always @(negedge ramp_run) #(10) ramp_done = 1'b0;

  // BEHAVIOURAL DETECTOR
  always @(posedge zcd_en) if (auto_detector) begin
    #(20) zcd_out = 1'b1;
    #(800) zcd_out = 1'b0;
  end

  // CHECKS
  task automatic check(input bit condition, input string what);
    cases++;
    if (!condition) begin
      failures++;
      $display("MISS %s", what);
    end
  endtask

  task automatic count_unknown(input string when);
    logic [10:0] outputs;
    outputs = {bias_en, fb_en, sw_on, ramp_run, zcd_en, code, cal_done};
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("UNKNOWN output bit %0d %s", bit_index, when);
      end
  endtask

  function automatic int expected_code();
    for (int value = 0; value < 32; value++)
      if (ramp_ns(value) < TARGET_NS) return value;
    return 31;
  endfunction

  function automatic bit on_boundary();
    for (int value = 0; value < 32; value++)
      if (ramp_ns(value) > TARGET_NS - 0.002 && ramp_ns(value) < TARGET_NS + 0.002) return 1'b1;
    return 1'b0;
  endfunction

  task automatic power_down();
    clk_run = 1'b0;
    en = 1'b0;
    bias_ok = 1'b0;
    fb_low = 1'b0;
    zcd_out = 1'b0;
    auto_detector = 1'b0;
    #(200);
  endtask

  task automatic calibrate_once(input real length13, input real phase);
    t_code13 = length13;
    clk_phase = phase;
    clk_run = 1'b1;
    #(5) en = 1'b1;
    #(1000) bias_ok = 1'b1;
    wait (cal_done);
  endtask

  initial begin
    // RESET
    #(5) en = 1'b0;
    #(10);
    count_unknown("with enable low");
    en = 1'b1;
    #(10);
    count_unknown("after enable, clock stopped");
    power_down();

    // R1 SWEEP
    for (int step = 0; step <= 120; step++) begin
      for (int phase = 0; phase < 32; phase++) begin
        calibrate_once(470.0 + 0.5 * step, phase * CLK_PERIOD / 32.0);
        if (!on_boundary())
          check(code == expected_code(),
                $sformatf("R1 sweep t13 %.1f ns phase %0d: code %0d, want %0d", t_code13, phase, code, expected_code()));
        power_down();
      end
    end

    // FULL DAC RANGE
    for (int step = 0; step <= 60; step++) begin
      calibrate_once(380.0 + 5.0 * step, 13.0);
      if (!on_boundary())
        check(code == expected_code(),
              $sformatf("range t13 %.1f ns: code %0d, want %0d", t_code13, code, expected_code()));
      power_down();
    end

    // PULSES AFTER CALIBRATION
    calibrate_once(500.0, 0.0);
    check(!sw_on && !zcd_en, "no pulse before fb_low");
    auto_detector = 1'b1;
    fb_low = 1'b1;
    #(1);
    check(sw_on && ramp_run, "pulse starts on fb_low");
    #(ramp_ns(code) + 5);
    check(!sw_on && zcd_en, "pulse ends on ramp_done and the detector is powered");
    #(900);
    check(sw_on, "next pulse after the detector reports the end");
    fb_low = 1'b0;
    #(3000);
    check(!sw_on && !zcd_en, "pulses stop when fb_low falls");
    power_down();

    // R4: DETECTOR ALREADY LOW AT ZCD_EN
    calibrate_once(500.0, 0.0);
    fb_low = 1'b1;
    wait (zcd_en);
    #(500);
    check(zcd_en && !sw_on, "R4: a low detector before it has seen LX high does not end the wait");
    fb_low = 1'b0;
    zcd_out = 1'b1;
    #(300);
    check(zcd_en, "R4: detector high keeps the wait");
    zcd_out = 1'b0;
    #(1);
    check(!zcd_en, "R4: the fall after a high ends the wait");

    // a detector output still high from before falls just after zcd_en
    zcd_out = 1'b1;
    #(100);
    fb_low = 1'b1;
    wait (zcd_en);
    fb_low = 1'b0;
    #(5) zcd_out = 1'b0;
    #(100);
    check(zcd_en, "R4: a fall without a high in this phase does not end the wait");
    zcd_out = 1'b1;
    #(300) zcd_out = 1'b0;
    #(1);
    check(!zcd_en, "R4: the wait ends after a high and a fall");
    power_down();

    // S1: DIODE STILL CONDUCTING AFTER A RESTART
    calibrate_once(500.0, 0.0);
    fb_low = 1'b1;
    wait (zcd_en);
    wait_start = $realtime;
    zcd_out = 1'b1;
    fork
      begin
        #(60000);
      end
      begin
        wait (sw_on);
      end
    join_any
    disable fork;
    check(sw_on, "S1: the detector wait ends on its timeout and the next pulse starts");
    check($realtime - wait_start > 15000.0 && $realtime - wait_start < 45000.0,
          $sformatf("S1: the wait lasted %.0f ns", $realtime - wait_start));
    power_down();

    // R5: BIAS WITHHELD, BOTH MODES
    for (int mode = 0; mode < 2; mode++) begin
      trim_en = mode[0];
      trim = 5'd13;
      clk_run = 1'b1;
      #(5) en = 1'b1;
      fb_low = 1'b1;
      fork
        begin
          #(200000);
        end
        begin
          @(posedge ramp_run or posedge sw_on);
          check(1'b0, $sformatf("R5: ramp or pulse without bias_ok, trim_en %0d", mode));
        end
      join_any
      disable fork;
      check(!sw_on && !ramp_run, $sformatf("R5: switch off without bias_ok, trim_en %0d", mode));
      bias_ok = 1'b1;
      if (mode == 1) begin
        #(1);
        check(sw_on, "R5: trim mode pulses once bias_ok rises");
      end
      power_down();
    end
    trim_en = 1'b0;

    // RESET AFTER USE
    en = 1'b0;
    #(10);
    count_unknown("after shutdown");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
