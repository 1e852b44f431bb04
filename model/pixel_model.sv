`timescale 1ns / 1ps

module pixel_model (
    input  real  i_nw,
    input  real  i_ne,
    input  real  i_sw,
    input  real  i_se,
    input  logic sel1,
    input  logic sel1_b,
    input  logic sel0,
    input  logic sel0_b,
    input  logic mreset,
    input  logic samp1,
    input  logic samp2,
    input  logic boost,
    input  logic cmp_en,
    input  logic cpre,
    input  logic count,
    input  logic count_b,
    input  logic frame_rst,
    input  logic pd,
    input  logic pd_b,
    output logic edge_bit
);

  // fitted parameters, set from block runs before the first frame
  real gain_error = 0.0;
  real injection_offset = 0.0;
  real low_gain_change = 0.0;
  real reset_current = 0.0;
  real reset_exponent = 0.0;
  real settling_capacitance = 0.0;
  real capacitance_slope = 0.0;
  real slope_factor = 1.3;
  real divider_ratio = 1.0;
  real divider_slope = 0.0;
  real boost_step = 0.0;
  real boost_slope = 0.0;
  real settling_top = 1.0;
  real leakage_current = 0.0;
  real temperature = 27.0;
  real threshold = 20e-9;
  real comparator_offset = 0.0;
  real rising_offset = 0.0;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real ELECTRON_CHARGE = 1.602176634e-19;
  localparam real ZERO_CELSIUS = 273.15;

  real stored;
  real storage;
  real last_edge;
  logic coarse_running = 1'b0;
  logic fine_running = 1'b0;
  real net;
  logic [1:0] passes;
  logic flag;
  logic e;
  logic sampled_sel1 = 1'b1;

  // corner on the pass gates, as sel1 sel0
  function automatic real corner_current(input logic s1, input logic s0);
    case ({s1, s0})
      2'b11: return i_nw;
      2'b01: return i_ne;
      2'b10: return i_sw;
      default: return i_se;
    endcase
  endfunction

  function automatic real slope_voltage();
    return slope_factor * BOLTZMANN * (temperature + ZERO_CELSIUS) / ELECTRON_CHARGE;
  endfunction

  // The storage's inversion level sets the capacitance that it charges, the divider's share and
  // the boost's effect, so each is a line in the input current up to settling_top, the highest
  // current that the fit saw settle, and held there above it.
  function automatic real along(input real base, input real slope, input real current);
    return base + slope * (current < settling_top ? current : settling_top);
  endfunction

  function automatic real capacitance(input real current);
    return along(settling_capacitance, capacitance_slope, current);
  endfunction

  function automatic real divider(input real current);
    return along(divider_ratio, divider_slope, current);
  endfunction

  function automatic real boost_voltage(input real current);
    return along(boost_step, boost_slope, current);
  endfunction

  // coarse step, the storage diode-connected through both switches
  function automatic real coarse_time_constant(input real current);
    return capacitance(current) * slope_voltage() / current;
  endfunction

  // fine step, the same node seen through the charge divider
  function automatic real fine_time_constant(input real current);
    return coarse_time_constant(current) / divider(current);
  endfunction

  // the storage settles to the input less what the off devices on x deliver
  function automatic real settled_current(input real current);
    return current - leakage_current;
  endfunction

  // samp2's step: a line in the input whose slope changes by low_gain_change below settling_top,
  // since samp2's charge moves a storage in weak inversion by a share of its current
  function automatic real samp2_step(input real current);
    return gain_error * current + injection_offset
           + low_gain_change * (current < settling_top ? current - settling_top : 0.0);
  endfunction

  // A diode in weak inversion settles as 1 - I_A / I = (1 - I_A / I_0) exp(-t / tau), so a start
  // far on the on side falls quickly at first and a start below I_A rises at a steady pace.
  function automatic real settle(input real start, input real target, input real duration,
                                 input real tau);
    if (target <= 0.0 || tau <= 0.0) return target;
    if (duration <= 0.0) return start;
    if (start <= 0.0) begin
      $error("storage current %g A is not positive, settling skipped", start);
      return target;
    end
    return target / (1.0 - (1.0 - target / start) * $exp(-duration / tau));
  endfunction

  function automatic real since_last_edge();
    return ($realtime - last_edge) * 1e-9;
  endfunction

  // The reset leaves the storage gate on a line in the input's own gate voltage, so the storage
  // current is a power of the input, referred to settling_top.
  function automatic real reset_level(input real current);
    if (current <= 0.0) return reset_current;
    return reset_current * (current / settling_top) ** reset_exponent;
  endfunction

  // two-step sample
  always @(negedge mreset) begin
    storage = reset_level(corner_current(sel1, sel0));
    last_edge = $realtime;
    coarse_running = 1'b1;
  end

  always @(negedge samp1) if (coarse_running) begin : coarse_step
    real input_current;
    input_current = corner_current(sel1, sel0);
    if (settling_capacitance > 0.0 && input_current > 0.0)
      storage = settle(storage, settled_current(input_current), since_last_edge(),
                       coarse_time_constant(input_current));
    last_edge = $realtime;
    coarse_running = 1'b0;
    fine_running = 1'b1;
  end

  // the boost gives the gate a fixed step, so the current falls by a fixed ratio
  always @(posedge boost) if (fine_running) begin : boost_step_edge
    real input_current;
    input_current = corner_current(sel1, sel0);
    if (settling_capacitance > 0.0 && input_current > 0.0 && divider(input_current) > 0.0)
      storage = settle(storage, settled_current(input_current), since_last_edge(),
                       fine_time_constant(input_current));
    storage = storage * $exp(-boost_voltage(input_current) / slope_voltage());
    last_edge = $realtime;
  end

  always @(negedge samp2) if (fine_running) begin : end_of_sample
    real input_current;
    real residue;
    input_current = corner_current(sel1, sel0);
    residue = 0.0;
    if (settling_capacitance > 0.0 && input_current > 0.0) begin
      if (divider(input_current) > 0.0)
        storage = settle(storage, settled_current(input_current), since_last_edge(),
                         fine_time_constant(input_current));
      residue = storage - input_current;
    end
    stored = input_current + samp2_step(input_current) + residue;
    fine_running = 1'b0;
  end

  // corner A's sel1, for the direction of the step's select edge
  always @(negedge samp2) sampled_sel1 = sel1;

  // compare: x carries stored + threshold - I_B, and e is high when x falls; a step in which sel1
  // rises trips higher by rising_offset
  always @* begin
    net = corner_current(sel1, sel0) - stored - (threshold + comparator_offset);
    if (!sampled_sel1 && sel1) net = net - rising_offset;
    e = cmp_en && !cpre && net > 0.0;
  end

  // pass counter with its sticky flag, cleared by the reset step and lost in power-down
  always @(posedge count or posedge frame_rst or posedge pd) begin
    if (frame_rst || pd) begin
      passes <= 2'd0;
      flag <= 1'b0;
    end else if (e) begin
      passes <= passes + 2'd1;
      if (passes == 2'd3) flag <= 1'b1;
    end
  end

  assign edge_bit = flag && !pd;

endmodule
