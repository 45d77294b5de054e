// sailclock model run

`timescale 1ns/1ps

module sailclock_run;

  localparam real CLOCK_PERIOD = 2.0;
  localparam real CAL_PERIOD   = 10.0;
  localparam real SEARCH_LIMIT_NS = 5000.0;

  logic       clk_in = 1'b0, cal_clk = 1'b0;
  logic       rst_n = 1'b1, start = 1'b0, pd = 1'b0;
  logic [3:0] trim_search, trim_forced, trim;
  logic       forcing = 1'b0;
  logic       cmp_clk, cmp_out, done;

  int  untrimmed_cycles, settle_cycles, energy_cycles, duty_periods, forced_code;
  real duty_down_ns, duty_up_ns;
  string trace_path;
  int  trace = 0;
  bit  verbose;

  always #(CLOCK_PERIOD / 2) clk_in = !clk_in;
  always #(CAL_PERIOD / 2) cal_clk = !cal_clk;

  sailclock_cal search (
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

  function automatic real percent_of_vdd(input real level);
    return 100.0 * (level - macro.vdd / 2.0) / macro.vdd;
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_in);
  endtask

  // Tank's cycle average over the last count cycles
  task automatic settle(input int count, output real average);
    cycles(count - 200);
    macro.clear_budget();
    cycles(200);
    average = macro.tank_average();
  endtask

  // Print each strobe of the search
  always @(posedge cmp_clk)
    if (verbose) begin
      #0.001;
      $display("search: %8.1f ns  trim %b  tank %7.4f V  sense-tap %+8.3f mV  offset %+7.3f mV  out %b",
               $realtime, trim, macro.tank, 1e3 * (macro.sense - macro.tap()), 1e3 * macro.offset, cmp_out);
    end

  // Record the tank after each edge for plots
  always @(clk_in)
    if (trace) #0.01 $fdisplay(trace, "%.3f %.6f %.6f %b %b %0d", $realtime, macro.tank, macro.vmid, pd, done,
                         $isunknown(trim) ? -1 : int'(trim));

  initial begin
    real untrimmed, calibrated, lowest, highest, below, above;
    int  code, lower;
    bit  held;

    if (!$value$plusargs("untrimmed_cycles=%d", untrimmed_cycles)) untrimmed_cycles = 3000;
    if (!$value$plusargs("settle_cycles=%d", settle_cycles)) settle_cycles = 3000;
    if (!$value$plusargs("energy_cycles=%d", energy_cycles)) energy_cycles = 1000;
    if (!$value$plusargs("duty_periods=%d", duty_periods)) duty_periods = 20;
    if (!$value$plusargs("duty_down_ns=%f", duty_down_ns)) duty_down_ns = 200.0;
    if (!$value$plusargs("duty_up_ns=%f", duty_up_ns)) duty_up_ns = 300.0;
    if (!$value$plusargs("code=%d", forced_code)) forced_code = -1;
    verbose = $test$plusargs("verbose");
    if ($value$plusargs("trace=%s", trace_path)) trace = $fopen(trace_path, "w");

    // Power on with the tank precharged, then release pd at the reset code
    // Assert reset and pd as edges, since the registers' asynchronous inputs act on edges in simulation
    #1 rst_n = 1'b0;
    pd = 1'b1;
    #99 rst_n = 1'b1;
    #100 pd = 1'b0;
    $display("model: released at the reset code %b", trim);
    settle(untrimmed_cycles, untrimmed);
    $display("model: untrimmed tank %.4f V after %0d cycles", untrimmed, untrimmed_cycles);

    // Full search
    @(negedge cal_clk) start = 1'b1;
    @(negedge cal_clk) start = 1'b0;
    // Read the code half a cycle later, once the last strobe's registers have settled
    wait (done);
    @(negedge cal_clk) code = trim;
    $display("model: search done at %.1f ns with code %0d", $realtime, code);
    settle(settle_cycles, calibrated);
    $display("model: calibrated tank %.4f V after %0d cycles", calibrated, settle_cycles);

    // Energy at the found code
    macro.clear_budget();
    cycles(energy_cycles);
    macro.print_budget();
    $display("tank_untrimmed_pct = %.4f", percent_of_vdd(untrimmed));
    $display("tank_error_pct = %.4f", percent_of_vdd(calibrated));
    $display("trim_code = %0d", code);
    $display("tank_settled_v = %.6f", macro.tank_average());
    $display("saving_model_pct = %.4f", 100.0 * (1.0 - macro.energy_per_cycle() / macro.e_reference));
    $display("energy_model_pj = %.5f", 1e12 * macro.energy_per_cycle());
    $display("ripple_pct = %.5f", 100.0 * (macro.sense_high - macro.sense_low) / 2.0 / macro.vdd);

    // Duty-cycled operation with the code held
    lowest  = macro.tank;
    highest = macro.tank;
    held = 1'b1;
    repeat (duty_periods) begin
      pd = 1'b1;
      #(duty_down_ns);
      pd = 1'b0;
      repeat (int'(duty_up_ns / CLOCK_PERIOD)) begin
        @(posedge clk_in);
        if (macro.tank < lowest) lowest = macro.tank;
        if (macro.tank > highest) highest = macro.tank;
      end
      if (trim != code) held = 1'b0;
    end
    $display("duty_tank_low_pct = %.4f", percent_of_vdd(lowest));
    $display("duty_tank_high_pct = %.4f", percent_of_vdd(highest));
    $display("duty_code_held = %0d", held);

    // Tank step from the found code to the next, or from 14 to 15
    lower = (code < 15) ? code : 14;
    forcing = 1'b1;
    trim_forced = 4'(lower);
    settle(settle_cycles, below);
    trim_forced = 4'(lower + 1);
    settle(settle_cycles, above);
    $display("model: codes %0d and %0d settle at %.4f and %.4f V", lower, lower + 1, below, above);
    $display("tank_step_pct = %.4f", 100.0 * (above - below) / macro.vdd);

    // Saving at a code given from outside, for the comparison with the transistors
    if (forced_code >= 0) begin
      trim_forced = 4'(forced_code);
      forcing = 1'b1;
      settle(settle_cycles, calibrated);
      macro.clear_budget();
      cycles(energy_cycles);
      $display("model: at code %0d the tank settles at %.4f V", forced_code, calibrated);
      $display("saving_at_code_pct = %.4f", 100.0 * (1.0 - macro.energy_per_cycle() / macro.e_reference));
    end

    if (trace) $fclose(trace);
    $finish;
  end

endmodule
