// sailclock trim search

`timescale 1ns/1ps

// SETTLE = 70 cycles of cal_clk lets the MSB's step settle to 0.1 LSB with the slowest tank time
// constant that the macro bench measured, 152.6 ns at ss_m40C_1v62, behind the filter's 24.1 ns.
// RECOVER = 300 cycles is six of vmid's time constants after power-down: the divider's 125 kOhm Thevenin resistance into the
// 4 pF of vmid and its tap gives about 500 ns (computed from the divider's values, not measured).
module sailclock_cal #(
  parameter int SETTLE  = 70,
  parameter int RECOVER = 300
) (
  input  logic       cal_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       pd,
  input  logic       cmp_out,
  output logic [3:0] trim,
  output logic       cmp_clk,
  output logic       done
);

  // Wait for each bit until a step of 2^bit LSB has settled to 0.1 LSB behind the filter:
  // SETTLE for the MSB, then 0.85, 0.7 and 0.55 of it, rounded up
  localparam int SETTLE_BIT2 = (17 * SETTLE + 19) / 20;
  localparam int SETTLE_BIT1 = (7 * SETTLE + 9) / 10;
  localparam int SETTLE_BIT0 = (11 * SETTLE + 19) / 20;
  localparam int LONGEST = (RECOVER > SETTLE) ? RECOVER : SETTLE;
  localparam int COUNT_BITS = (LONGEST > 2) ? $clog2(LONGEST) : 1;

  logic                  pd_meta, pd_sync;
  logic                  start_prev, request, wake_pending;
  logic                  recovering, settling, strobe;
  logic [COUNT_BITS-1:0] count;
  logic [1:0]            bit_index;
  logic [3:0]            trial, code;
  logic                  clear_n, enable, gated_clk, watch_clk;
  logic                  recover_end, settle_end, launch;
  logic [COUNT_BITS-1:0] settle_last;

  // Stop the free-running registers in power-down
  // Only the two clock gates then see cal_clk. pd reaches this gate's latch
  // unsynchronised, and a change right at a rising edge of cal_clk can give one
  // short edge, after which every register behind the gate holds a safe value:
  // pd_sync and pd_meta are set by pd itself, and a request is dropped in pd.
  sky130_fd_sc_hd__dlclkp_1 watch_gate (
    .GCLK (watch_clk),
    .GATE (!pd),
    .CLK  (cal_clk)
  );

  // Synchronise the release of pd, whose assertion acts at once
  // pd takes priority over rst_n, so that a reset during pd cannot clear
  // pd_sync while the clock is stopped, and the recovery count still follows
  // the release.
  always_ff @(posedge watch_clk or posedge pd or negedge rst_n)
    if (pd)          {pd_sync, pd_meta} <= 2'b11;
    else if (!rst_n) {pd_sync, pd_meta} <= 2'b00;
    else             {pd_sync, pd_meta} <= {pd_meta, 1'b0};

  // Watch start and pd while pd is low
  // A queued start is dropped when pd rises, and a start is seen only while pd
  // is low. One that comes within RECOVER cycles of pd falling waits for the
  // recovery count to end.
  always_ff @(posedge watch_clk or negedge rst_n)
    if (!rst_n) begin
      start_prev   <= 1'b0;
      request      <= 1'b0;
      wake_pending <= 1'b0;
    end else begin
      start_prev   <= start;
      request      <= (start && !start_prev) || (request && !launch && !(pd_sync && !wake_pending));
      wake_pending <= pd_sync || (wake_pending && !recover_end);
    end

  // Gate the search clock
  assign enable = !pd_sync && (request || wake_pending || recovering || settling || strobe);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .GCLK (gated_clk),
    .GATE (enable),
    .CLK  (cal_clk)
  );

  // Decode the step ends
  assign recover_end = recovering && (count == COUNT_BITS'(RECOVER - 1));
  always_comb
    case (bit_index)
      2'd3:    settle_last = COUNT_BITS'(SETTLE - 1);
      2'd2:    settle_last = COUNT_BITS'(SETTLE_BIT2 - 1);
      2'd1:    settle_last = COUNT_BITS'(SETTLE_BIT1 - 1);
      default: settle_last = COUNT_BITS'(SETTLE_BIT0 - 1);
    endcase

  assign settle_end  = settling && (count == settle_last);
  assign launch      = request && ((!recovering && !settling && !strobe && !wake_pending)
                                   || recover_end);

  // Run the search, cleared by reset or power-down
  assign clear_n = rst_n && !pd_sync;

  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      recovering <= 1'b0;
      settling   <= 1'b0;
      strobe     <= 1'b0;
      count      <= '0;
      bit_index  <= 2'd3;
      trial      <= 4'b0000;
    end else if (launch) begin
      recovering <= 1'b0;
      settling   <= 1'b1;
      count      <= '0;
      bit_index  <= 2'd3;
      trial      <= 4'b1000;
    end else if (wake_pending && !recovering) begin
      recovering <= 1'b1;
      count      <= '0;
    end else if (recover_end) begin
      recovering <= 1'b0;
    end else if (settle_end) begin
      settling   <= 1'b0;
      strobe     <= 1'b1;
    end else if (strobe) begin
      // Sample cmp_out on the edge that ends the strobe, a full cycle after
      // the comparator was fired.
      strobe            <= 1'b0;
      trial[bit_index]  <= !cmp_out;
      if (bit_index != 2'd0) begin
        settling              <= 1'b1;
        count                 <= '0;
        bit_index             <= bit_index - 2'd1;
        trial[bit_index - 1]  <= 1'b1;
      end
    end else if (recovering || settling) begin
      count <= count + 1'b1;
    end

  // Keep the last completed code
  // Reset to mid-scale (1000) so an untrimmed macro starts at the middle code.
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      code <= 4'b1000;
      done <= 1'b0;
    end else if (launch) begin
      done <= 1'b0;
    end else if (strobe && bit_index == 2'd0) begin
      code <= {trial[3:1], !cmp_out};
      done <= 1'b1;
    end

  assign trim    = (settling || strobe) ? trial : code;
  assign cmp_clk = strobe;

endmodule
