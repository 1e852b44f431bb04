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
    input  logic thr_en,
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
  real reset_current = 0.0;
  real settling_capacitance = 0.0;
  real slope_factor = 1.3;
  real divider_ratio = 1.0;
  real threshold = 20e-9;
  real comparator_offset = 0.0;

  localparam real THERMAL_VOLTAGE = 25.85e-3;

  real stored;
  real net;
  real reset_end;
  real coarse_end;
  logic [1:0] passes;
  logic flag;
  logic e;

  // corner on the pass gates, as sel1 sel0
  function automatic real corner_current(input logic s1, input logic s0);
    case ({s1, s0})
      2'b11: return i_nw;
      2'b01: return i_ne;
      2'b10: return i_sw;
      default: return i_se;
    endcase
  endfunction

  // residue of a diode settling for duration at current, time constant C n U_T / I
  function automatic real residue(input real start_error, input real current, input real duration);
    real tau;
    if (settling_capacitance <= 0.0 || current <= 0.0) return 0.0;
    tau = settling_capacitance * slope_factor * THERMAL_VOLTAGE / current;
    return start_error * $exp(-duration * 1e-9 / tau);
  endfunction

  // two-step sample
  always @(negedge mreset) reset_end = $realtime;
  always @(negedge samp1) coarse_end = $realtime;

  always @(negedge samp2) begin : sample
    real input_current;
    real coarse;
    input_current = corner_current(sel1, sel0);
    coarse = residue(reset_current - input_current, input_current, coarse_end - reset_end);
    stored = input_current * (1.0 + gain_error) + injection_offset
             + residue(coarse, input_current, ($realtime - coarse_end) / divider_ratio);
  end

  // compare: x carries stored + threshold - I_B, and e is high when x falls
  always @* begin
    net = corner_current(sel1, sel0) - stored - (threshold + comparator_offset);
    e = cmp_en && thr_en && !cpre && net > 0.0;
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
