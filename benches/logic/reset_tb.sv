// sailclock search reset test

`timescale 1ns/1ps

module reset_tb;

  localparam real CAL_PERIOD = 10.0;
  localparam real RESET_NS   = 100.0;

  logic       cal_clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0, pd = 1'b0, cmp_out = 1'b0;
  wire        start_open, pd_open, cmp_out_open;
  logic [3:0] trim, trim_open;
  logic       cmp_clk, done, cmp_clk_open, done_open;

  int unknown_outputs = 0;

  always #(CAL_PERIOD / 2) cal_clk = !cal_clk;

  sailclock_cal driven (
    .cal_clk (cal_clk),
    .rst_n   (rst_n),
    .start   (start),
    .pd      (pd),
    .cmp_out (cmp_out),
    .trim    (trim),
    .cmp_clk (cmp_clk),
    .done    (done)
  );

  // Second copy with start, pd and cmp_out left floating
  // At power-on the comparator, the pd pad and the block that sends start may
  // all be unknown, and the reset alone must then define the outputs. This
  // copy is counted only while rst_n is low, because after release its
  // floating pd and start may legitimately leave it unknown.
  sailclock_cal floating (
    .cal_clk (cal_clk),
    .rst_n   (rst_n),
    .start   (start_open),
    .pd      (pd_open),
    .cmp_out (cmp_out_open),
    .trim    (trim_open),
    .cmp_clk (cmp_clk_open),
    .done    (done_open)
  );

  function automatic int unknown_bits(input logic [5:0] outputs);
    int count;
    count = 0;
    for (int index = 0; index < 6; index++)
      if ($isunknown(outputs[index])) count++;
    return count;
  endfunction

  // Count the unknown output bits at one point
  task automatic sample(input string point, input bit in_reset);
    int driven_count, floating_count;
    driven_count   = unknown_bits({trim, cmp_clk, done});
    floating_count = in_reset ? unknown_bits({trim_open, cmp_clk_open, done_open}) : 0;
    unknown_outputs += driven_count + floating_count;
    if (in_reset)
      $display("reset: %-28s trim %b cmp_clk %b done %b, floating inputs: trim %b cmp_clk %b done %b, %0d unknown",
               point, trim, cmp_clk, done, trim_open, cmp_clk_open, done_open, driven_count + floating_count);
    else
      $display("reset: %-28s trim %b cmp_clk %b done %b, %0d unknown", point, trim, cmp_clk, done, driven_count);
  endtask

  initial begin
    rst_n = 1'b0;

    // Hold reset from time 0
    #1 sample("1 ns into reset", 1'b1);
    #24 sample("after two clock edges", 1'b1);
    #(RESET_NS - 30.0) sample("just before release", 1'b1);

    // Release between clock edges
    #5 rst_n = 1'b1;
    #6 sample("one cycle after release", 1'b0);
    #(10 * CAL_PERIOD) sample("11 cycles after release", 1'b0);
    #(100 * CAL_PERIOD) sample("111 cycles after release", 1'b0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
