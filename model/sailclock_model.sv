// sailclock behavioural model

`timescale 1ns/1ps

`ifndef SAILCLOCK_PARAMS
`define SAILCLOCK_PARAMS "typical.svh"
`endif

module sailclock_model (
  input  logic       clk_in,
  input  logic       pd,
  input  logic [3:0] trim,
  input  logic       cmp_clk,
  output logic       cmp_out
);

  // Block figures, SI units, from the characterisation decks
  real vdd;
  real c_tank, c_load;
  real level [0:2];
  real r_rise [0:2], r_fall [0:2], dead [0:2];
  real window_rise;
  real window_fall [0:15];
  real e_pulsegen, e_predriver, e_buffer, e_sense, e_clock, e_network, e_reference;
  real vmid_ratio, tap_ratio = -1.0, r_thevenin, c_mid;
  real r_precharge, i_leak;
  real offset, tau_filter;

  initial begin
    `include `SAILCLOCK_PARAMS
  end

  // Node voltages
  real tank, vmid, sense, out;
  real sense_low, sense_high;
  logic active = 1'b0;

  // Energy since the budget was cleared
  real spent_pulsegen, spent_predriver, spent_buffer, spent_load, spent_sense, spent_clock, spent_network;
  real delivered_rise, returned_fall, tank_sum;
  int  cycles, tank_samples;

  real now_s, last_s, step_s;

  // The tap follows vmid through its few kOhm, at its own ratio above it
  function automatic real tap();
    return vmid + (tap_ratio - vmid_ratio) * vdd;
  endfunction

  // Track the filtered tank's extremes, which fall on the clock edges
  task automatic sample_sense();
    if (sense < sense_low) sense_low = sense;
    if (sense > sense_high) sense_high = sense;
  endtask

  function automatic real c_series();
    return c_load * c_tank / (c_load + c_tank);
  endfunction

  // A switch figure at the present tank level
  // A parabola through the three levels, so that the figures and the tank's step have no kink at
  // mid-rail, where the search always ends; straight beyond the outer levels
  function automatic real at_tank(input real low, input real middle, input real high);
    real x, a, b, c, slope;
    x = tank;
    if (x < level[0]) x = level[0];
    if (x > level[2]) x = level[2];
    a = low * (x - level[1]) * (x - level[2]) / ((level[0] - level[1]) * (level[0] - level[2]));
    b = middle * (x - level[0]) * (x - level[2]) / ((level[1] - level[0]) * (level[1] - level[2]));
    c = high * (x - level[0]) * (x - level[1]) / ((level[2] - level[0]) * (level[2] - level[1]));
    if (tank < level[0]) begin
      slope = low * (2 * level[0] - level[1] - level[2]) / ((level[0] - level[1]) * (level[0] - level[2]))
            + middle * (level[0] - level[2]) / ((level[1] - level[0]) * (level[1] - level[2]))
            + high * (level[0] - level[1]) / ((level[2] - level[0]) * (level[2] - level[1]));
      return a + b + c + slope * (tank - level[0]);
    end
    if (tank > level[2]) begin
      slope = low * (level[2] - level[1]) / ((level[0] - level[1]) * (level[0] - level[2]))
            + middle * (level[2] - level[0]) / ((level[1] - level[0]) * (level[1] - level[2]))
            + high * (2 * level[2] - level[0] - level[1]) / ((level[2] - level[0]) * (level[2] - level[1]));
      return a + b + c + slope * (tank - level[2]);
    end
    return a + b + c;
  endfunction

  // Charge that one window moves into the tank
  // The switch conducts for the window less its dead time, through the
  // on-resistance at this tank level. The resistance also carries the last
  // stage's pull on the output during the overlap.
  function automatic real share(input real v_start, input real window, input real dead_time, input real resistance);
    real conducting;
    conducting = (window > dead_time) ? window - dead_time : 0.0;
    return c_series() * (v_start - tank) * (1.0 - $exp(-conducting / (resistance * c_series())));
  endfunction

  // Carry the slow nodes from the last event to now
  // The precharge ties the tank to vmid in power-down, and vmid always
  // recovers through the divider's Thevenin resistance.
  task automatic advance();
    real span, h, current_precharge;
    now_s = $realtime * 1e-9;
    span  = now_s - last_s;
    while (span > 0.0) begin
      h = (span < step_s) ? span : step_s;
      current_precharge = pd ? (tank - vmid) / r_precharge : 0.0;
      tank  = tank - (current_precharge + (pd ? i_leak : 0.0)) * h / c_tank;
      vmid  = vmid + (current_precharge + (vmid_ratio * vdd - vmid) / r_thevenin) * h / c_mid;
      sense = sense + (tank - sense) * (1.0 - $exp(-h / tau_filter));
      span = span - h;
    end
    last_s = now_s;
  endtask

  task automatic sample_tank();
    tank_sum     = tank_sum + tank;
    tank_samples = tank_samples + 1;
  endtask

  // Start at the divider's level, as after a long power-down
  task automatic precharge();
    tank  = vmid_ratio * vdd;
    vmid  = tank;
    sense = tank;
    out   = 0.0;
  endtask

  task automatic clear_budget();
    spent_pulsegen  = 0.0;
    spent_predriver = 0.0;
    spent_buffer    = 0.0;
    spent_load      = 0.0;
    spent_sense     = 0.0;
    spent_clock     = 0.0;
    spent_network   = 0.0;
    delivered_rise  = 0.0;
    returned_fall   = 0.0;
    tank_sum        = 0.0;
    sense_low       = sense;
    sense_high      = sense;
    cycles       = 0;
    tank_samples = 0;
  endtask

  initial begin
    #0;
    if (tap_ratio <= vmid_ratio)
      $fatal(1, "model: the block figures give no tap above vmid (tap_ratio %g, vmid_ratio %g)", tap_ratio, vmid_ratio);
    step_s = 0.1e-9;
    if (r_precharge * c_mid / 20.0 < step_s) step_s = r_precharge * c_mid / 20.0;
    last_s = 0.0;
    precharge();
    clear_budget();
  end

  // Rising edge: the tank charges the spine through the NMOS switch, then the
  // last stage finishes the edge from the supply
  always @(posedge clk_in) begin
    real moved;
    advance();
    if (active) begin
      sample_sense();
      moved           = share(0.0, window_rise, 0.0, at_tank(r_rise[0], r_rise[1], r_rise[2]));
      tank            = tank + moved / c_tank;
      spent_load      = spent_load + vdd * (c_load * vdd + moved);
      delivered_rise  = delivered_rise - moved;
      out             = vdd;
      spent_pulsegen  = spent_pulsegen + e_pulsegen;
      spent_predriver = spent_predriver + e_predriver;
      spent_buffer    = spent_buffer + e_buffer;
      spent_sense     = spent_sense + e_sense;
      spent_clock     = spent_clock + e_clock;
      spent_network   = spent_network + e_network;
      cycles          = cycles + 1;
      sample_tank();
    end
  end

  // Falling edge: the spine returns charge through the PMOS switch, then the
  // last stage pulls it to ground
  always @(negedge clk_in) begin
    real moved;
    advance();
    if (active && out > 0.0) begin
      sample_sense();
      moved         = share(vdd, window_fall[trim],
                            at_tank(dead[0], dead[1], dead[2]), at_tank(r_fall[0], r_fall[1], r_fall[2]));
      tank          = tank + moved / c_tank;
      returned_fall = returned_fall + moved;
      out           = 0.0;
      sample_tank();
    end
    active = !pd;
  end

  // The latch gate follows pd only while clk_in is low
  always @(pd) begin
    advance();
    if (!clk_in) active = !pd;
  end

  // Comparator behind the low-pass, with its offset against the tap
  always @(posedge cmp_clk) begin
    advance();
    cmp_out = (sense - tap()) > offset;
  end

  function automatic real tank_average();
    return (tank_samples > 0) ? tank_sum / tank_samples : tank;
  endfunction

  // Energy a cycle since the budget was cleared, in joules
  function automatic real energy_per_cycle();
    if (cycles == 0) return 0.0;
    return (spent_pulsegen + spent_predriver + spent_buffer + spent_load + spent_sense + spent_clock
            + spent_network) / cycles;
  endfunction

  task automatic print_budget();
    real total;
    total = energy_per_cycle();
    $display("model budget over %0d cycles, pJ a cycle:", cycles);
    $display("  pulse generator and delay line  %8.4f", 1e12 * spent_pulsegen / cycles);
    $display("  pre-driver                      %8.4f", 1e12 * spent_predriver / cycles);
    $display("  last stage, own                 %8.4f", 1e12 * spent_buffer / cycles);
    $display("  spine above the hand-over       %8.4f", 1e12 * spent_load / cycles);
    $display("  divider and comparator          %8.4f", 1e12 * spent_sense / cycles);
    $display("  clock input                     %8.4f", 1e12 * spent_clock / cycles);
    $display("  supply network                  %8.4f", 1e12 * spent_network / cycles);
    $display("  total                           %8.4f", 1e12 * total);
    $display("  reference                       %8.4f", 1e12 * e_reference);
    $display("  tank charge in, out (pC)        %8.4f %8.4f", 1e12 * returned_fall / cycles, 1e12 * delivered_rise / cycles);
  endtask

endmodule
