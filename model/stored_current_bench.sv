`timescale 1ns / 1ps

module stored_current_bench;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd_request = 1'b1;
  real iin;
  real iextreme;
  string parameters;
  integer samples = 0;

  logic sel1, sel1_b, sel0, sel0_b, mreset, samp1, samp2, boost;
  logic cmp_en, cpre, count, count_b, frame_rst, pd, pd_b;
  logic frame_done, edge_latched, edge_bit;

  `include "parameter_file.svh"

  always #12.5 clk = !clk;

  sequencer sequencer (
      .clk, .rst_n, .pd_request, .fast(1'b0), .edge_in(edge_bit),
      .sel1, .sel1_b, .sel0, .sel0_b, .mreset, .samp1, .samp2, .boost,
      .cmp_en, .cpre, .count, .count_b, .frame_rst, .pd, .pd_b,
      .frame_done, .edge_latched
  );

  // step 1 samples NW at the opposite extreme, step 2 samples SW at the input, as in memory_error
  pixel_model pixel (
      .i_nw(iextreme), .i_ne(iin), .i_sw(iin), .i_se(iin),
      .sel1, .sel1_b, .sel0, .sel0_b, .mreset, .samp1, .samp2, .boost,
      .cmp_en, .cpre, .count, .count_b, .frame_rst, .pd, .pd_b,
      .edge_bit
  );

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("iin=%f", iin)) $fatal(1, "no +iin=AMPERES");
    iextreme = iin < 100e-9 ? 350e-9 : 10e-9;
    read_parameters(parameters);
    #20 rst_n = 1'b1;
    #20 pd_request = 1'b0;
    #4000 $fatal(1, "no second sample within the run");
  end

  always @(negedge samp2) if (rst_n) begin
    samples++;
    if (samples == 2) begin
      #1;
      $display("stored = %.6e", pixel.stored);
      $finish;
    end
  end

endmodule
