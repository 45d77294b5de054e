// Trim search for d_cosim

`timescale 1ns/1ps

// Pack the ports into one vector each way, highest bit first in the bridge
// lists: inputs are cal_clk, rst_n, start, pd, cmp_out and outputs are
// trim[3] down to trim[0], cmp_clk, done.
module cal_cosim #(
  parameter int SETTLE  = 70,
  parameter int RECOVER = 300
) (
  input  wire [4:0] inputs,
  output wire [5:0] outputs
);

  wire [3:0] trim;
  wire       cmp_clk, done;

  sailclock_cal #(
    .SETTLE  (SETTLE),
    .RECOVER (RECOVER)
  ) search (
    .cal_clk (inputs[4]),
    .rst_n   (inputs[3]),
    .start   (inputs[2]),
    .pd      (inputs[1]),
    .cmp_out (inputs[0]),
    .trim    (trim),
    .cmp_clk (cmp_clk),
    .done    (done)
  );

  assign outputs = {trim, cmp_clk, done};

endmodule
