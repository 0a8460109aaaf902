// Self-checking bench of essfot_logic around a behavioural timer and detector.
`timescale 1ns / 1ps

module logic_tb;

  localparam real CLK_PERIOD = 125.0;
  localparam real TARGET_NS = 500.0;
  localparam int  SLOT_CYCLES = 5;
  localparam int  RAMPS = 16;
  localparam int  LONG_COUNT = 64;
  localparam int  SEARCH_RAMPS = 5 * RAMPS;

  logic       en;  // unknown until the reset test drives it
  logic       clk = 1'b0;
  logic       trim_en = 1'b0;
  logic [4:0] trim = 5'd0;
  logic       bias_ok = 1'b0;
  logic       ramp_done = 1'b0;
  logic       fb_low = 1'b0;
  logic       zcd_out = 1'b0;
  logic       zcd_timeout = 1'b0;
  logic       bias_en, fb_en, sw_on, ramp_run, zcd_en, cal_done;
  logic [4:0] code;

  int  failures = 0;
  int  unknown_outputs = 0;
  int  cases = 0;
  real t_code13 = 500.0;
  real clk_phase = 0.0;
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
  // After ramp_run falls, C1 empties linearly within reset_ns and the comparator recovers
  // within recover_ns. ramp_done, once high, falls when both are done. A ramp started
  // earlier starts from the charge left on C1, and one started before the comparator has
  // recovered ends at once, as the false ramp ends of the first timer did.
  real reset_ns = 20.0;
  real recover_ns = 10.0;
  real spread [RAMPS];     // offset of each calibration ramp of a step
  int  spread_code = -1;   // the only trial code that takes the offsets, or every code
  int  cal_ramps = 0;
  real driven_lengths [SEARCH_RAMPS];  // crossing times of the search ramps as driven
  int  driven_codes [SEARCH_RAMPS];
  real rise_time = 0.0;
  real fall_time = -1.0e9;
  real start_charge = 0.0;
  real fall_charge = 0.0;
  real ramp_length = 0.0;  // from an empty C1
  bit  fresh = 1'b1;       // the running ramp started from a reset timer
  int  stale_starts = 0;

  function automatic real ramp_ns(input logic [4:0] value);
    return t_code13 * 57.0 / (44.0 + value);
  endfunction

  function automatic real settle_ns();
    return (reset_ns > recover_ns) ? reset_ns : recover_ns;
  endfunction

  // Returns the time to the crossing of the ramp that starts now.
  function automatic real ramp_start();
    real idle;
    real crossing;
    idle = $realtime - fall_time;
    start_charge = (idle >= reset_ns) ? 0.0 : fall_charge * (1.0 - idle / reset_ns);
    fresh = (idle >= settle_ns());
    if (!fresh) stale_starts++;
    ramp_length = ramp_ns(code);
    if (!cal_done && (spread_code < 0 || code == spread_code)) ramp_length += spread[cal_ramps % RAMPS];
    rise_time = $realtime;
    crossing = (idle < recover_ns) ? 1.0 : ramp_length * (1.0 - start_charge);

    if (!cal_done) begin
      if (cal_ramps < SEARCH_RAMPS) begin
        driven_lengths[cal_ramps] = crossing;
        driven_codes[cal_ramps] = code;
      end
      cal_ramps++;
    end
    return crossing;
  endfunction

  function automatic void ramp_stop();
    fall_charge = (ramp_length > 0.0) ? start_charge + ($realtime - rise_time) / ramp_length : 0.0;
    if (fall_charge > 1.0) fall_charge = 1.0;
    fall_time = $realtime;
  endfunction

  always begin : ramp
    real length;
    @(posedge ramp_run);
    length = ramp_start();
    fork
      #(length) ramp_done = 1'b1;
      @(negedge ramp_run);
    join_any
    disable fork;
  end

  // ramp_done, once high, stays high until the reset is complete.
  always begin : reset
    @(negedge ramp_run);
    ramp_stop();
    fork
      #(settle_ns()) ramp_done = 1'b0;
      @(posedge ramp_run);
    join_any
    disable fork;
  end

  // BEHAVIOURAL DETECTOR
  // zcd_timeout rises timeout_ns after zcd_en and falls clear_ns after zcd_en falls.
  real timeout_ns = 30000.0;
  real clear_ns = 20.0;
  real timeout_rise = -1.0e9;

  always @(posedge zcd_en) if (auto_detector) begin
    #(20) zcd_out = 1'b1;
    #(800) zcd_out = 1'b0;
  end

  always begin : timeout
    @(posedge zcd_en);
    fork
      #(timeout_ns) begin
        zcd_timeout = 1'b1;
        timeout_rise = $realtime;
      end
      @(negedge zcd_en);
    join_any
    disable fork;
    if (zcd_en) @(negedge zcd_en);
    zcd_timeout <= #(clear_ns) 1'b0;
  end

  // DETECTOR PHASES
  // No timer ramp may run while the detector waits: each rise of ramp_run or zcd_en and
  // each fall of sw_on is sampled 1 ps later.
  real phase_start = 0.0;
  real phase_end = 0.0;
  int  detector_ramps = 0;

  always @(posedge zcd_en) phase_start = $realtime;

  always @(negedge zcd_en) phase_end = $realtime;

  always @(posedge ramp_run or posedge zcd_en or negedge sw_on) begin
    #(0.001);
    if (zcd_en && !sw_on && ramp_run) begin
      detector_ramps++;
      $display("RAMP in the detector phase at %.3f ns", $realtime);
    end
  end

  // CHECKS
  task automatic check(input bit condition, input string what);
    cases++;
    if (!condition) begin
      failures++;
      $display("MISS %s", what);
    end
  endtask

  task automatic report();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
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

  // Every on-time must start its own ramp from a timer that has been reset for its whole
  // reset time, never carry on a calibration ramp or a settling ramp.
  real on_start = 0.0;
  real on_ns = 0.0;
  int  pulses = 0;

  task automatic on_check();
    real now;
    now = $realtime;
    on_start = now;
    pulses++;
    #(0.001);
    check(fresh && rise_time == now,
          $sformatf("sw_on at %.1f ns: own ramp from a reset timer (ramp from %.1f ns, idle before it %.1f ns)",
                    now, rise_time, rise_time - fall_time));
  endtask

  always @(posedge sw_on) on_check();

  always @(negedge sw_on) on_ns = $realtime - on_start;

  function automatic bit full_on_time();
    return (on_ns > ramp_ns(code) - 0.01) && (on_ns < ramp_ns(code) + 0.01);
  endfunction

  // EXPECTED CODE
  // A 5-cycle slot counts at most 4 edges, so a sum of 16 counts reaches 64 only when every
  // ramp lasts 500 ns or more. With equal ramps this is the decision of an 8-cycle slot
  // for every ramp length (16 times 4 against 16 times floor(t / 125), both 64 or more
  // exactly from 500 ns), which the R1 sweep and the full-range run below check.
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

  function automatic int edge_count(input real length);
    int count;
    count = $rtoi(length / CLK_PERIOD);
    return (count > SLOT_CYCLES - 1) ? SLOT_CYCLES - 1 : count;
  endfunction

  // The search replayed with the rule itself on the 16 unequal ramps of each step.
  // near_edge flags a ramp within 2 ps of a clock edge, where either count is right.
  task automatic rule_code(output int result, output bit near_edge, output bit mean_differs);
    int  weight;
    int  trial;
    int  sum;
    real length;
    real mean;
    result = 0;
    near_edge = 1'b0;
    mean_differs = 1'b0;
    for (int step = 0; step < 5; step++) begin
      weight = 16 >> step;
      trial = result + weight - 1;
      sum = 0;
      mean = 0.0;
      for (int index = 0; index < RAMPS; index++) begin
        length = ramp_ns(trial) + spread[index];
        sum += edge_count(length);
        mean += length / RAMPS;
        for (int slot_edge = 1; slot_edge < SLOT_CYCLES; slot_edge++)
          if (length > slot_edge * CLK_PERIOD - 0.002 && length < slot_edge * CLK_PERIOD + 0.002) near_edge = 1'b1;
      end
      if ((sum >= LONG_COUNT) != (mean >= TARGET_NS)) mean_differs = 1'b1;
      if (sum >= LONG_COUNT) result += weight;
    end
  endtask

  // Each step of the search judged on the crossing times the timer drove, 16 ramps to a
  // step. All ramps of a step run one trial code, and the sum of their counts must decide
  // the result that the next trial code, or the final code, shows. A ramp that ends within
  // 2 ps of a clock edge may count either way, and near_edge flags it. partial_sums counts
  // the steps whose sum no common ramp length gives.
  task automatic judge_steps(output int wrong_steps, output int wrong_sum, output int code_misses,
                             output bit near_edge, output int partial_sums);
    int weight;
    int trial;
    int sum;
    int sum_high;
    int result;
    int result_high;
    int shown;
    wrong_steps = 0;
    wrong_sum = -1;
    code_misses = 0;
    near_edge = 1'b0;
    partial_sums = 0;
    if (driven_codes[0] != 15) code_misses++;
    for (int step = 0; step < 5; step++) begin
      weight = 16 >> step;
      trial = driven_codes[RAMPS * step];
      sum = 0;
      sum_high = 0;
      for (int ramp = RAMPS * step; ramp < RAMPS * (step + 1); ramp++) begin
        if (driven_codes[ramp] != trial) code_misses++;
        sum += edge_count(driven_lengths[ramp] - 0.002);
        sum_high += edge_count(driven_lengths[ramp] + 0.002);
        for (int slot_edge = 1; slot_edge < SLOT_CYCLES; slot_edge++)
          if (driven_lengths[ramp] > slot_edge * CLK_PERIOD - 0.002 && driven_lengths[ramp] < slot_edge * CLK_PERIOD + 0.002)
            near_edge = 1'b1;
      end
      if (sum % RAMPS != 0) partial_sums++;

      result = trial - weight + 1 + ((sum >= LONG_COUNT) ? weight : 0);
      result_high = trial - weight + 1 + ((sum_high >= LONG_COUNT) ? weight : 0);
      shown = (step < 4) ? driven_codes[RAMPS * (step + 1)] - (weight >> 1) + 1 : code;
      if (shown != result && shown != result_high) begin
        wrong_steps++;
        if (wrong_sum < 0) wrong_sum = sum;
      end
    end
  endtask

  // STIMULUS
  task automatic power_down();
    clk_run = 1'b0;
    en = 1'b0;
    bias_ok = 1'b0;
    fb_low = 1'b0;
    zcd_out = 1'b0;
    auto_detector = 1'b0;
    #(200);
    cal_ramps = 0;
  endtask

  task automatic calibrate_once(input real length13, input real phase);
    t_code13 = length13;
    clk_phase = phase;
    clk_run = 1'b1;
    #(5) en = 1'b1;
    #(1000) bias_ok = 1'b1;
    wait (cal_done);
  endtask

  task automatic set_timer(input real reset, input real recover);
    reset_ns = reset;
    recover_ns = recover;
  endtask

  task automatic clear_spread();
    for (int index = 0; index < RAMPS; index++) spread[index] = 0.0;
  endtask

  // Ramps 0.5 ns short of or past 500 ns at the boundary code, where the first 0 to 16 are
  // short, the last 1 to 16, or one alone at each place.
  task automatic boundary_spread(input int pattern);
    bit short_ramp;
    for (int index = 0; index < RAMPS; index++) begin
      if (pattern <= RAMPS) short_ramp = (index < pattern);
      else if (pattern <= 2 * RAMPS) short_ramp = (index >= 2 * RAMPS - pattern);
      else short_ramp = (index == pattern - 2 * RAMPS - 1);
      spread[index] = short_ramp ? -0.5 : 0.5;
    end
  endtask

  // Every ramp, the last alone or the first alone at the offset from 500 ns, the others
  // 0.5 ns past it; or the last alone at the offset from the third edge, the others past 500 ns.
  // Only the boundary trial code takes them.
  task automatic edge_spread(input int pattern, input real offset);
    for (int index = 0; index < RAMPS; index++) begin
      case (pattern)
        0: spread[index] = offset;
        1: spread[index] = (index == RAMPS - 1) ? offset : 0.5;
        2: spread[index] = (index == 0) ? offset : 0.5;
        default: spread[index] = (index == RAMPS - 1) ? offset - CLK_PERIOD : 0.5;
      endcase
    end
  endtask

  // Offsets (index - 7.5) times a step of 0.8 to 1.2 ns, in a seeded random order.
  task automatic draw_spread(inout int seed);
    int  order [RAMPS];
    int  pick;
    int  swap;
    real step_ns;
    for (int index = 0; index < RAMPS; index++) order[index] = index;
    for (int index = RAMPS - 1; index > 0; index--) begin
      pick = $unsigned($random(seed)) % (index + 1);
      swap = order[index];
      order[index] = order[pick];
      order[pick] = swap;
    end
    step_ns = 0.8 + 0.4 * ($unsigned($random(seed)) % 1001) / 1000.0;
    for (int index = 0; index < RAMPS; index++) spread[index] = (order[index] - 7.5) * step_ns;
  endtask

  initial begin
    int  seed;
    int  want;
    int  mean_cases;
    bit  near_edge;
    bit  mean_differs;
    real settle_times [3];
    real recover_times [3];
    real release_offsets [5];
    real timeout_times [3];
    real start_due;
    real cal_time;
    int  ramps_before;
    int  pulses_before;
    int  rule_misses;
    int  long_slot;
    int  wrong_steps;
    int  wrong_sum;
    int  code_misses;
    int  partial_sums;
    int  sum_steps;
    int  boundary_codes [5];
    real edge_offsets [7];
    int  edge_steps;

    clear_spread();

    // RESET
    #(5) en = 1'b0;
    #(10);
    count_unknown("with enable low");
    en = 1'b1;
    #(10);
    count_unknown("after enable, clock stopped");
    power_down();

    // SLOT RULE
    // 16 equal counts in 5-cycle slots against the same in the 8-cycle slots of the first landing
    rule_misses = 0;
    for (int step = 0; step <= 2000; step++) begin
      long_slot = $rtoi(0.5 * step / CLK_PERIOD);
      if (long_slot > 7) long_slot = 7;
      if ((16 * edge_count(0.5 * step) >= LONG_COUNT) != (16 * long_slot >= LONG_COUNT)) rule_misses++;
    end
    check(rule_misses == 0, $sformatf("slot rule: %0d ramp lengths from 0 to 1000 ns decide otherwise", rule_misses));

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

    // UNEQUAL RAMPS
    seed = 7;
    mean_cases = 0;
    for (int step = 0; step <= 80; step++) begin
      for (int draw = 0; draw < 3; draw++) begin
        draw_spread(seed);
        calibrate_once(490.0 + 0.25 * step, draw * 41.0);
        rule_code(want, near_edge, mean_differs);
        if (!near_edge) begin
          check(code == want,
                $sformatf("unequal ramps t13 %.2f ns draw %0d: code %0d, want %0d by the sum of counts", t_code13, draw, code, want));
          if (mean_differs) mean_cases++;
        end
        judge_steps(wrong_steps, wrong_sum, code_misses, near_edge, partial_sums);
        if (!near_edge)
          check(cal_ramps == SEARCH_RAMPS && wrong_steps == 0 && code_misses == 0,
                $sformatf("unequal ramps t13 %.2f ns draw %0d: %0d ramps, %0d steps decided against the sum of the driven counts (first sum %0d), %0d ramps off their trial code",
                          t_code13, draw, cal_ramps, wrong_steps, wrong_sum, code_misses));
        power_down();
      end
    end
    clear_spread();
    check(mean_cases >= 20, $sformatf("unequal ramps: only %0d trials where the mean length would decide otherwise", mean_cases));
    $display("unequal-ramp trials where the mean length would decide otherwise: %0d", mean_cases);

    // SUM OF COUNTS
    // The step at each boundary code sums anything from 48 to 64, and the last ramp of a
    // step needs its own cases, since its final edge is read at the end of the slot.
    boundary_codes = '{15, 7, 11, 13, 14};
    sum_steps = 0;
    for (int boundary = 0; boundary < 5; boundary++) begin
      for (int pattern = 0; pattern <= 3 * RAMPS; pattern++) begin
        boundary_spread(pattern);
        calibrate_once(TARGET_NS * (44.0 + boundary_codes[boundary]) / 57.0, pattern * 13.0);
        judge_steps(wrong_steps, wrong_sum, code_misses, near_edge, partial_sums);
        sum_steps += partial_sums;
        check(!near_edge && cal_ramps == SEARCH_RAMPS && wrong_steps == 0 && code_misses == 0,
              $sformatf("sum of counts, boundary code %0d pattern %0d: code %0d, %0d ramps, %0d steps decided against the sum of the driven counts (first sum %0d), %0d ramps off their trial code",
                        boundary_codes[boundary], pattern, code, cal_ramps, wrong_steps, wrong_sum, code_misses));
        power_down();
      end
    end
    clear_spread();
    check(sum_steps >= 200, $sformatf("sum of counts: only %0d steps with a sum that is not a multiple of 16", sum_steps));
    $display("sum-of-counts steps with a sum that is not a multiple of 16: %0d", sum_steps);

    // RAMP ENDS AT CLOCK EDGES
    // The boundary step's ramps end on a clock edge to the picosecond, or 1 ps, 10 ps or 1 ns
    // either side of it. The ramp's state reaches the count through the synchroniser, two
    // periods late at its start and its end alike, so an end after the edge must still count it.
    edge_offsets = '{-1.0, -0.01, -0.001, 0.0, 0.001, 0.01, 1.0};
    edge_steps = 0;
    for (int boundary = 0; boundary < 5; boundary++) begin
      for (int pattern = 0; pattern < 4; pattern++) begin
        for (int point = 0; point < 7; point++) begin
          spread_code = boundary_codes[boundary];
          edge_spread(pattern, edge_offsets[point]);
          calibrate_once(TARGET_NS * (44.0 + boundary_codes[boundary]) / 57.0, (boundary + point) * 13.0);
          judge_steps(wrong_steps, wrong_sum, code_misses, near_edge, partial_sums);
          if (near_edge) edge_steps++;
          check(near_edge == (edge_offsets[point] > -0.002 && edge_offsets[point] < 0.002)
                && cal_ramps == SEARCH_RAMPS && wrong_steps == 0 && code_misses == 0,
                $sformatf("ramp ends at clock edges, boundary code %0d pattern %0d offset %.3f ns: code %0d, near an edge %0d, %0d ramps, %0d steps decided against the sum of the driven counts (first sum %0d), %0d ramps off their trial code",
                          boundary_codes[boundary], pattern, edge_offsets[point], code, near_edge, cal_ramps,
                          wrong_steps, wrong_sum, code_misses));
          power_down();
        end
      end
    end
    clear_spread();
    spread_code = -1;
    $display("calibrations with a ramp end within 2 ps of a clock edge: %0d", edge_steps);

    // TIMER CORNERS OF THE NEW CASES
    settle_times = '{20.0, 5.0, 30.0};
    recover_times = '{10.0, 5.0, 30.0};

    // FIRST PULSE RIGHT AFTER CAL_DONE
    // fb_low is high throughout, so the first pulse starts on CAL_DONE itself. The lengths
    // put the last ramp of the search on both sides of 500 ns, so it ends either on
    // ramp_done or at the end of its slot.
    for (int timer = 0; timer < 3; timer++) begin
      set_timer(settle_times[timer], recover_times[timer]);
      for (int step = 0; step <= 12; step++) begin
        auto_detector = 1'b1;
        fb_low = 1'b1;
        pulses_before = pulses;
        calibrate_once(470.0 + 5.0 * step, 17.0 * step);
        cal_time = $realtime;
        check(!dut.cal_ramp, $sformatf("first pulse t13 %.1f ns: no calibration ramp at CAL_DONE", t_code13));
        wait (pulses > pulses_before);
        wait (!sw_on);
        check(on_start == cal_time, $sformatf("first pulse t13 %.1f ns: starts %.1f ns after CAL_DONE", t_code13, on_start - cal_time));
        check(full_on_time(), $sformatf("first pulse t13 %.1f ns: on-time %.2f ns, want %.2f", t_code13, on_ns, ramp_ns(code)));
        power_down();
      end
    end
    set_timer(20.0, 10.0);

    // PULSES AFTER CALIBRATION
    calibrate_once(500.0, 0.0);
    check(!sw_on && !zcd_en, "no pulse before fb_low");
    auto_detector = 1'b1;
    fb_low = 1'b1;
    #(1);
    check(sw_on && ramp_run, "pulse starts on fb_low");
    #(ramp_ns(code) + 5);
    check(!sw_on && zcd_en, "pulse ends on ramp_done and the detector is powered");
    check(!ramp_run, "no timer ramp while the detector waits");
    // the behavioural detector falls 820 ns into the phase
    pulses_before = pulses;
    #(820 - 5);
    check(!zcd_en && sw_on && pulses == pulses_before + 1 && on_start == phase_end,
          $sformatf("next pulse starts as the detector phase ends, not %.1f ns after it", on_start - phase_end));
    wait (!sw_on);
    check(full_on_time(), $sformatf("next pulse: on-time %.2f ns, want %.2f", on_ns, ramp_ns(code)));
    fb_low = 1'b0;
    #(3000);
    check(!sw_on && !zcd_en, "pulses stop when fb_low falls");
    power_down();

    // NEXT PULSE RIGHT AFTER THE RELEASE
    // The detector releases before and after the timer has reset. The next pulse starts on
    // the release, or on the fall of ramp_done if that comes later.
    for (int timer = 0; timer < 3; timer++) begin
      set_timer(settle_times[timer], recover_times[timer]);
      calibrate_once(500.0, 0.0);
      release_offsets = '{1.0, settle_ns() - 0.5, settle_ns() + 0.5, 300.0, 1400.0};
      fb_low = 1'b1;
      for (int point = 0; point < 5; point++) begin
        wait (zcd_en);
        #(0.5) zcd_out = 1'b1;
        #(release_offsets[point] - 0.5);
        check(zcd_en && !sw_on, $sformatf("release %.1f ns into the wait: the phase holds until then", release_offsets[point]));
        zcd_out = 1'b0;
        #(0.001);
        check(!zcd_en, $sformatf("release %.1f ns into the wait: the detector phase ends", release_offsets[point]));
        start_due = (release_offsets[point] > settle_ns()) ? phase_end : phase_start + settle_ns();

        fork
          #(2 * settle_ns());
          wait (sw_on);
        join_any
        disable fork;
        check(sw_on && on_start > start_due - 0.01 && on_start < start_due + 0.01,
              $sformatf("release %.1f ns into the wait: pulse %.1f ns after the release, want %.1f",
                        release_offsets[point], on_start - phase_end, start_due - phase_end));
        if (!sw_on) break;

        wait (!sw_on);
        check(full_on_time(),
              $sformatf("release %.1f ns into the wait: on-time %.2f ns, want %.2f", release_offsets[point], on_ns, ramp_ns(code)));
      end
      fb_low = 1'b0;
      power_down();
    end
    set_timer(20.0, 10.0);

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
    // LX stays above VOUT and the detector output stays high, so zcd_timeout ends each wait.
    // The detector output falls with zcd_en, as the detector's output gate forces it.
    timeout_times = '{30000.0, 20000.0, 50000.0};
    for (int timer = 0; timer < 3; timer++) begin
      set_timer(settle_times[timer], recover_times[timer]);
      timeout_ns = timeout_times[timer];
      calibrate_once(500.0, 0.0);
      stale_starts = 0;
      ramps_before = detector_ramps;
      fb_low = 1'b1;
      for (int phase = 0; phase < 2; phase++) begin
        wait (zcd_en);
        #(20) zcd_out = 1'b1;
        fork
          #(2 * timeout_ns);
          wait (!zcd_en);
        join_any
        disable fork;
        zcd_out = 1'b0;
        #(0.001);
        check(!zcd_en && phase_end == timeout_rise,
              $sformatf("S1 timeout %.0f ns, phase %0d: the wait ends on zcd_timeout", timeout_ns, phase));
        check(phase_end - phase_start > timeout_ns - 0.01 && phase_end - phase_start < timeout_ns + 0.01,
              $sformatf("S1 timeout %.0f ns, phase %0d: the wait lasted %.1f ns", timeout_ns, phase, phase_end - phase_start));
        check(sw_on && on_start == phase_end,
              $sformatf("S1 timeout %.0f ns, phase %0d: the next pulse starts on the timeout", timeout_ns, phase));
        if (!sw_on) break;

        wait (!sw_on);
        check(full_on_time(), $sformatf("S1 timeout %.0f ns, phase %0d: on-time %.2f ns", timeout_ns, phase, on_ns));
      end
      check(detector_ramps == ramps_before,
            $sformatf("S1 timeout %.0f ns: %0d timer ramps during the detector phases", timeout_ns, detector_ramps - ramps_before));
      check(stale_starts == 0, $sformatf("S1 timeout %.0f ns: %0d ramps started before the timer had reset", timeout_ns, stale_starts));
      fb_low = 1'b0;
      power_down();
    end
    timeout_ns = 30000.0;
    set_timer(20.0, 10.0);

    // DETECTOR NEVER HIGH
    // A low detector output counts only after a high in the same phase, so zcd_timeout ends
    // this wait.
    calibrate_once(500.0, 0.0);
    ramps_before = detector_ramps;
    fb_low = 1'b1;
    wait (zcd_en);
    #(timeout_ns - 100);
    check(zcd_en && !sw_on, "never high: the low detector output holds the wait");
    fork
      #(200);
      wait (!zcd_en);
    join_any
    disable fork;
    #(0.001);
    check(!zcd_en && phase_end == timeout_rise, "never high: the wait ends on zcd_timeout");
    check(phase_end - phase_start > timeout_ns - 0.01 && phase_end - phase_start < timeout_ns + 0.01,
          $sformatf("never high: the wait lasted %.1f ns", phase_end - phase_start));
    check(sw_on && on_start == phase_end, "never high: the next pulse starts on the timeout");
    if (sw_on) wait (!sw_on);
    check(full_on_time(), $sformatf("never high: on-time %.2f ns", on_ns));
    check(detector_ramps == ramps_before, "never high: no timer ramp during the wait");
    fb_low = 1'b0;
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
      if (mode == 1) begin : settling
        // trim mode: 24 settling ramps, then the first pulse
        int  ramps;
        real bias_time;
        ramps = 0;
        bias_time = $realtime;
        fork
          begin
            #(100000);
          end
          forever begin
            @(posedge ramp_run);
            if (sw_on) break;
            ramps++;
          end
          begin
            wait (sw_on);
          end
        join_any
        disable fork;
        check(sw_on, "R5: trim mode pulses after its settling ramps");
        check(ramps == 24, $sformatf("R5: %0d settling ramps before the first trim-mode pulse, want 24", ramps));
        check($realtime - bias_time > 24 * ramp_ns(5'd13),
              $sformatf("R5: first trim-mode pulse %.1f ns after bias_ok, want over %.1f ns",
                        $realtime - bias_time, 24 * ramp_ns(5'd13)));
      end
      power_down();
    end
    trim_en = 1'b0;
    check(detector_ramps == 0, $sformatf("%0d timer ramps ran in a detector phase", detector_ramps));

    // RESET AFTER USE
    en = 1'b0;
    #(10);
    count_unknown("after shutdown");

    report();
  end

  // WATCHDOG
  // A case stuck on a wait, such as a switch that never turns off, ends the run as a miss,
  // so the figures are still printed. The whole run takes about 285 ms of simulated time.
  initial begin
    #(400.0e6);
    check(1'b0, $sformatf("the run stalled, %0d cases done", cases));
    report();
  end

endmodule
