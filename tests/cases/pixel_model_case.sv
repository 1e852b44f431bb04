`timescale 1ns / 1ps

// Steps of 1 us on the 1 MHz tick table, with corner A on NW and corner B on SW unless +from and
// +to give other corners (as sel1 sel0, 11 for NW).
module pixel_model_case;

  real corner_a;
  real corner_b;
  integer steps;
  string parameters;
  logic [1:0] from = 2'b11;
  logic [1:0] to = 2'b10;
  real currents [4];

  logic sel1 = 1'b1, sel1_b = 1'b0, sel0 = 1'b1, sel0_b = 1'b0;
  logic mreset = 1'b1, samp1 = 1'b1, samp2 = 1'b1, boost = 1'b0;
  logic cmp_en = 1'b0, cpre = 1'b1;
  logic count = 1'b0, count_b = 1'b1, frame_rst = 1'b0;
  logic pd = 1'b0, pd_b = 1'b1;
  logic edge_bit;

  `include "parameter_file.svh"

  pixel_model pixel (
      .i_nw(currents[3]), .i_ne(currents[1]), .i_sw(currents[2]), .i_se(currents[0]),
      .sel1, .sel1_b, .sel0, .sel0_b, .mreset, .samp1, .samp2, .boost,
      .cmp_en, .cpre, .count, .count_b, .frame_rst, .pd, .pd_b,
      .edge_bit
  );

  task automatic select(input logic [1:0] corner);
    {sel1, sel0} = corner;
    {sel1_b, sel0_b} = ~corner;
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("a=%f", corner_a)) $fatal(1, "no +a=AMPERES");
    if (!$value$plusargs("b=%f", corner_b)) $fatal(1, "no +b=AMPERES");
    if (!$value$plusargs("steps=%d", steps)) steps = 1;
    void'($value$plusargs("from=%b", from));
    void'($value$plusargs("to=%b", to));
    if (from == to) $fatal(1, "corners A and B are both %b", from);
    currents = '{0.0, 0.0, 0.0, 0.0};
    currents[from] = corner_a;
    currents[to] = corner_b;
    read_parameters(parameters);

    // reset step
    #1 frame_rst = 1'b1;
    #999 frame_rst = 1'b0;

    repeat (steps) begin
      select(from);
      {mreset, samp1, samp2, boost} = 4'b1110;
      #50 mreset = 1'b0;
      #150 samp1 = 1'b0;
      #25 boost = 1'b1;
      #225 samp2 = 1'b0;
      #1 $display("stored = %.12e", pixel.stored);
      #24 select(to);
      #25 cmp_en = 1'b1;
      #125 cpre = 1'b0;
      #275 count_b = 1'b0;
      #25 count = 1'b1;
      $display("decision = %0d", pixel.e);
      #50 count = 1'b0;
      #25 {cmp_en, cpre, count_b} = 3'b011;
    end

    $display("edge = %0d", edge_bit);
    pd = 1'b1;
    pd_b = 1'b0;
    #1 $display("edge_in_power_down = %0d", edge_bit);
    $finish;
  end

endmodule
