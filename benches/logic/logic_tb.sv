// sailclock search bench

`timescale 1ns/1ps

module logic_tb;

  localparam int  SETTLE          = 70;
  localparam int  RECOVER         = 300;
  localparam real CLOCK_PERIOD    = 2.0;
  localparam real CAL_PERIOD      = 10.0;
  localparam int  FORCED_CYCLES   = 1000;
  localparam int  AVERAGED_CYCLES = 200;
  localparam int  PARK_CYCLES     = 750;
  localparam int  SEARCH_LIMIT    = RECOVER + 3 * SETTLE + 50;
  localparam real MARGIN_LSB      = 0.1;
  localparam real TANK_LIMIT_PCT  = 4.0;
  localparam real RUN_LIMIT_NS    = 1.0e6;

  logic       clk_in = 1'b0, cal_clk = 1'b0;
  logic       rst_n = 1'b0, start = 1'b0, pd = 1'b1;
  logic [3:0] trim_search, trim_forced = 4'd8, trim;
  logic       forcing = 1'b0;
  logic       cmp_clk, cmp_out, done;

  int  failures = 0;
  real settled [0:15];
  real original_fall [0:15];
  real model_offset, model_tap_ratio;
  bit  verbose, reversed = 1'b0;

  int  cal_count = 0, strobes = 0, completions = 0;
  int  start_cycle, first_strobe_cycle;
  real mark = 0.0, first_trial = -1.0, first_strobe = -1.0;

  always #(CLOCK_PERIOD / 2) clk_in = !clk_in;
  always #(CAL_PERIOD / 2) cal_clk = !cal_clk;

  sailclock_cal #(
    .SETTLE  (SETTLE),
    .RECOVER (RECOVER)
  ) search (
    .cal_clk (cal_clk),
    .rst_n   (rst_n),
    .start   (start),
    .pd      (pd),
    .cmp_out (cmp_out),
    .trim    (trim_search),
    .cmp_clk (cmp_clk),
    .done    (done)
  );

  assign trim = forcing ? trim_forced : trim_search;

  sailclock_model macro (
    .clk_in  (clk_in),
    .pd      (pd),
    .trim    (trim),
    .cmp_clk (cmp_clk),
    .cmp_out (cmp_out)
  );

  // Watch the search's outputs
  always @(posedge cal_clk) cal_count++;

  always @(posedge done) completions++;

  always @(posedge cmp_clk) begin
    strobes++;
    if (first_strobe < mark) begin
      first_strobe       = $realtime;
      first_strobe_cycle = cal_count;
    end
  end

  // Print each strobe against the settled tank at its code
  always @(posedge cmp_clk)
    if (verbose) begin
      #0.001;
      $display("search: %9.1f ns  trim %b  sense %+8.3f mV  settled %+8.3f mV  reference %+8.3f mV  out %b",
               $realtime, trim, 1e3 * (macro.sense - macro.vmid), 1e3 * law(trim, reversed), 1e3 * reference(), cmp_out);
    end

  always @(trim_search)
    if (trim_search === 4'b1000 && first_trial < mark) first_trial = $realtime;

  task automatic mark_now();
    mark         = $realtime;
    first_trial  = -1.0;
    first_strobe = -1.0;
  endtask

  // Count and print one check
  task automatic check(input string name, input bit passed, input string expected, input string seen);
    if (!passed) failures++;
    $display("%s: expected %s, seen %s, %s", name, expected, seen, passed ? "pass" : "FAIL");
  endtask

  // Check that a search after pd waited for the recovery count
  // The first trial shows on trim only when the held code is not 1000, so the
  // first strobe is checked as well.
  task automatic check_recovery(input string name, input bit finished, input real release_time);
    bit    trial_seen;
    real   earliest_trial, earliest_strobe;
    string trial_text, strobe_text;
    trial_seen      = first_trial >= mark;
    earliest_trial  = release_time + RECOVER * CAL_PERIOD;
    earliest_strobe = release_time + (RECOVER + SETTLE) * CAL_PERIOD;
    trial_text  = "no trial on trim";
    strobe_text = "no strobe";
    if (trial_seen) trial_text = $sformatf("%.0f ns", first_trial - release_time);
    if (first_strobe >= mark) strobe_text = $sformatf("%.0f ns", first_strobe - release_time);
    check(name, finished && first_strobe >= earliest_strobe && (!trial_seen || first_trial >= earliest_trial),
          $sformatf("first trial at least %.0f ns and first strobe at least %.0f ns after pd falls",
                    earliest_trial - release_time, earliest_strobe - release_time),
          {trial_text, " and ", strobe_text});
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_in);
  endtask

  // Settle, then average the tank
  task automatic settle_tank(input int count, output real average);
    cycles(count - AVERAGED_CYCLES);
    macro.clear_budget();
    cycles(AVERAGED_CYCLES);
    average = macro.tank_average();
  endtask

  // Reset, then settle at code 1000
  task automatic reset_and_park();
    @(negedge cal_clk) rst_n = 1'b0;
    repeat (2) @(negedge cal_clk);
    rst_n = 1'b1;
    cycles(PARK_CYCLES);
  endtask

  // Pulse start
  task automatic pulse_start();
    @(negedge cal_clk) start = 1'b1;
    start_cycle = cal_count;
    @(negedge cal_clk) start = 1'b0;
  endtask

  // Wait for done, with a limit
  task automatic wait_done(input int previous, output int code, output bit finished);
    int waited = 0;
    while (completions == previous && waited < SEARCH_LIMIT) begin
      @(posedge cal_clk);
      waited++;
    end
    finished = (completions != previous);
    code = finished ? int'(trim_search) : -1;
  endtask

  task automatic run_search(output int code, output bit finished);
    int previous;
    previous = completions;
    pulse_start();
    wait_done(previous, code, finished);
  endtask

  function automatic real law(input int code, input bit falling);
    return falling ? settled[15 - code] : settled[code];
  endfunction

  // Comparator's reference from vmid: the model's tap above vmid, plus its offset
  function automatic real tap_above();
    return (macro.tap_ratio - macro.vmid_ratio) * macro.vdd;
  endfunction

  function automatic real reference();
    return tap_above() + macro.offset;
  endfunction

  task automatic set_reference(input real level);
    macro.offset = level - tap_above();
  endtask

  // Apply the search's rule to the settled tanks
  // A trial bit is kept unless the tank at the trial code is above the
  // reference. On a rising law the search ends at the highest code whose tank
  // is at or below the reference, so a reference 0.1 LSB above code k+1 must
  // give k+1 and one 0.1 LSB below it must give k. With the reference half a
  // step above the target level this is the code nearest the target. On a
  // falling law every decision steers the wrong way, to rail 15 when code 8 is
  // at or below the reference and to rail 0 when it is above.
  function automatic int rule_code(input real level, input bit falling);
    int code;
    code = 0;
    for (int position = 3; position >= 0; position--) begin
      code = code | (1 << position);
      if (law(code, falling) > level) code = code & ~(1 << position);
    end
    return code;
  endfunction

  // Code whose settled tank is nearest the target, on the rising law
  function automatic int nearest_code(input real target);
    int code;
    code = 0;
    for (int index = 1; index < 16; index++)
      if ((settled[index] > target ? settled[index] - target : target - settled[index])
          < (settled[code] > target ? settled[code] - target : target - settled[code]))
        code = index;
    return code;
  endfunction

  function automatic string code_text(input int code, input bit finished);
    if (finished) return $sformatf("code %0d", code);
    return "no done";
  endfunction

  // Stop a hung run without a figure
  initial begin
    #(RUN_LIMIT_NS);
    $display("logic: the bench was still running at %.0f ns and was stopped", RUN_LIMIT_NS);
    $finish;
  end

  initial begin
    int  code, held, expected, wait_cycles, strobes_before;
    bit  finished;
    real level, target, step, average, release_time, error_pct, smallest_step;
    string residue_text, rounding_text, beyond_text;
    logic [3:0] trial_before, trim_reset, trim_late, trim_pd, trim_release;
    logic done_reset, done_late, cmp_clk_reset, cmp_clk_late;

    verbose = $test$plusargs("verbose");
    #1 model_offset = macro.offset;
    model_tap_ratio = macro.tap_ratio;

    // Power on with pd held, then release
    #99 rst_n = 1'b1;
    #100 pd = 1'b0;

    // Measure the settled tank at each code
    $display("logic: measuring the settled tank at each forced code");
    forcing = 1'b1;
    for (int index = 0; index < 16; index++) begin
      trim_forced = 4'(index);
      settle_tank(FORCED_CYCLES, average);
      settled[index] = average - macro.vmid;
      $display("logic: code %2d settles at %+8.3f mV from vmid", index, 1e3 * settled[index]);
    end
    forcing = 1'b0;
    smallest_step = settled[1] - settled[0];
    for (int index = 1; index < 15; index++)
      if (settled[index + 1] - settled[index] < smallest_step) smallest_step = settled[index + 1] - settled[index];
    check("trim law", smallest_step > 0.0, "every step up in code to raise the tank",
          $sformatf("smallest step %+.3f mV", 1e3 * smallest_step));

    // Search with the reference 0.1 LSB either side of each boundary
    // The LSB is the step between the boundary's own two codes, because the
    // law is not linear.
    $display("logic: searching with the reference 0.1 LSB either side of each code boundary");
    for (int boundary = 0; boundary < 15; boundary++)
      for (int side = 1; side >= -1; side -= 2) begin
        level = settled[boundary + 1] + side * MARGIN_LSB * (settled[boundary + 1] - settled[boundary]);
        set_reference(level);
        expected = rule_code(level, 1'b0);
        reset_and_park();
        run_search(code, finished);
        check($sformatf("boundary %0d/%0d, reference 0.1 LSB %s code %0d", boundary, boundary + 1,
                        side > 0 ? "above" : "below", boundary + 1),
              finished && code == expected, $sformatf("code %0d", expected), code_text(code, finished));
      end

    // Round a residue 0.1 LSB either side of half a step at each boundary
    // The tap is moved to half of this boundary's own step, because the law's
    // steps are not equal and only there does the model round exactly. The
    // target is the offset, and the search must end at the nearest code.
    $display("logic: rounding a residue 0.1 LSB either side of half a step above each code");
    for (int boundary = 0; boundary < 15; boundary++)
      for (int side = -1; side <= 1; side += 2) begin
        step = settled[boundary + 1] - settled[boundary];
        macro.tap_ratio = macro.vmid_ratio + step / 2.0 / macro.vdd;
        target = settled[boundary] + (0.5 + side * MARGIN_LSB) * step;
        macro.offset = target;
        expected = nearest_code(target);
        residue_text  = (side > 0) ? "over" : "under";
        rounding_text = (side > 0) ? "up" : "down";
        reset_and_park();
        run_search(code, finished);
        check($sformatf("boundary %0d/%0d, residue 0.1 LSB %s half a step, rounds %s", boundary, boundary + 1,
                        residue_text, rounding_text),
              finished && code == expected && expected == boundary + (side > 0),
              $sformatf("code %0d", boundary + (side > 0)), code_text(code, finished));
      end
    macro.tap_ratio = model_tap_ratio;

    // Target a step beyond either end code, at the model's own tap
    // The search must stay at the end code, and never wrap from 15 to 0.
    $display("logic: targets a step beyond either end code");
    for (int side = -1; side <= 1; side += 2) begin
      if (side < 0) target = settled[0] - (settled[1] - settled[0]);
      else          target = settled[15] + (settled[15] - settled[14]);
      macro.offset = target;
      expected = (side < 0) ? 0 : 15;
      beyond_text = (side < 0) ? "below" : "above";
      reset_and_park();
      run_search(code, finished);
      check($sformatf("target a step %s code %0d", beyond_text, expected),
            finished && code == expected && rule_code(reference(), 1'b0) == expected,
            $sformatf("code %0d", expected), code_text(code, finished));
    end

    // Set the reference 0.1 LSB below code 8, at the model's own tap
    // A vmid still recovering from pd flips the first decision there, so the
    // pd cases below fail if a search skips the recovery count.
    level = settled[8] - MARGIN_LSB * (settled[8] - settled[7]);
    set_reference(level);
    expected = rule_code(level, 1'b0);

    // Pulse pd in the last cycle of the MSB's wait
    // The clean search before it gives the cycles from start to the first
    // strobe, and pd rises in the middle of the cycle before that strobe.
    $display("logic: pd for 100 ns in the last cycle of the most significant bit's wait");
    reset_and_park();
    mark_now();
    run_search(held, finished);
    wait_cycles = (first_strobe >= mark) ? first_strobe_cycle - start_cycle : 0;
    check("pd in the MSB wait, first search", finished && wait_cycles > 2,
          "a completed search with its first strobe",
          $sformatf("%s, first strobe %0d cycles after start", code_text(held, finished), wait_cycles));
    if (wait_cycles <= 2) wait_cycles = SETTLE + 2;
    cycles(250);
    mark_now();
    strobes_before = strobes;
    pulse_start();
    wait (cal_count >= start_cycle + wait_cycles - 1);
    @(negedge cal_clk);
    pd = 1'b1;
    #2 trim_pd = trim_search;
    #98 trim_release = trim_search;
    pd = 1'b0;
    release_time = $realtime;
    check("pd in the MSB wait, abort",
          finished && trim_pd === 4'(held) && trim_release === 4'(held) && strobes == strobes_before,
          $sformatf("no strobe and the last code %b held", 4'(held)),
          $sformatf("%0d strobes, trim %b during pd and %b at its end", strobes - strobes_before, trim_pd, trim_release));

    mark_now();
    run_search(code, finished);
    check_recovery("pd in the MSB wait, restart timing", finished, release_time);
    check("pd in the MSB wait, restart code", finished && code == expected,
          $sformatf("code %0d", expected), code_text(code, finished));

    // Start during the recovery count
    $display("logic: start halfway through the recovery count after pd");
    cycles(250);
    @(negedge cal_clk) pd = 1'b1;
    #200 pd = 1'b0;
    release_time = $realtime;
    mark_now();
    repeat (RECOVER / 2) @(posedge cal_clk);
    run_search(code, finished);
    check_recovery("start during recovery, timing", finished, release_time);
    check("start during recovery, code", finished && code == expected,
          $sformatf("code %0d", expected), code_text(code, finished));

    // Reset during pd, then a start as soon as pd falls
    // The search's clocks are stopped in pd, so the reset must not clear the
    // memory of pd that the recovery count after the release rests on.
    $display("logic: reset during pd, then a start at the release");
    cycles(250);
    @(negedge cal_clk) pd = 1'b1;
    #100 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #80 pd = 1'b0;
    release_time = $realtime;
    mark_now();
    run_search(code, finished);
    check_recovery("reset during pd, timing", finished, release_time);
    check("reset during pd, code", finished && code == expected,
          $sformatf("code %0d", expected), code_text(code, finished));

    // Reset while the second strobe is high
    $display("logic: reset in the middle of the search");
    cycles(250);
    strobes_before = strobes;
    pulse_start();
    for (int waited = 0; waited < SEARCH_LIMIT * CAL_PERIOD && strobes < strobes_before + 2; waited++) #1;
    #2 trial_before = trim_search;
    rst_n = 1'b0;
    #1;
    trim_reset    = trim_search;
    done_reset    = done;
    cmp_clk_reset = cmp_clk;
    repeat (100) @(negedge cal_clk);
    trim_late    = trim_search;
    done_late    = done;
    cmp_clk_late = cmp_clk;
    rst_n = 1'b1;
    check("reset in the search, outputs",
          strobes == strobes_before + 2 && trim_reset === 4'b1000 && done_reset === 1'b0 && cmp_clk_reset === 1'b0
          && trim_late === 4'b1000 && done_late === 1'b0 && cmp_clk_late === 1'b0,
          "trim 1000, done 0 and cmp_clk 0 at once and through the reset",
          $sformatf("%0d strobes and trim %b before it, then trim %b done %b cmp_clk %b, later %b %b %b",
                    strobes - strobes_before, trial_before, trim_reset, done_reset, cmp_clk_reset,
                    trim_late, done_late, cmp_clk_late));
    run_search(code, finished);
    check("reset in the search, new search", finished && code == expected,
          $sformatf("code %0d", expected), code_text(code, finished));

    // Reverse the trim law, at the model's own offset
    $display("logic: searching with the falling window reversed against the code");
    for (int index = 0; index < 16; index++) original_fall[index] = macro.window_fall[index];
    for (int index = 0; index < 16; index++) macro.window_fall[index] = original_fall[15 - index];
    reversed = 1'b1;
    macro.offset = model_offset;
    expected = rule_code(reference(), reversed);
    reset_and_park();
    run_search(code, finished);
    check("falling trim law, code", finished && code == expected && (expected == 0 || expected == 15),
          $sformatf("rail code %0d", expected), code_text(code, finished));
    settle_tank(FORCED_CYCLES, average);
    error_pct = 100.0 * (average - macro.vdd / 2.0) / macro.vdd;
    check("falling trim law, tank", error_pct > TANK_LIMIT_PCT || error_pct < -TANK_LIMIT_PCT,
          $sformatf("tank outside +-%.0f%% of VDD from mid-rail", TANK_LIMIT_PCT),
          $sformatf("%+.2f%%", error_pct));
    for (int index = 0; index < 16; index++) macro.window_fall[index] = original_fall[index];
    reversed = 1'b0;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
