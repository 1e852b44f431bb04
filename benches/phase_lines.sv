`timescale 1ns / 1ps

module phase_lines;

  localparam real TICK = 25.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd_request = 1'b1;
  wire [16:0] outputs;

  always #(TICK / 2.0) clk = ~clk;

  sequencer sequencer (
      .clk(clk), .rst_n(rst_n), .pd_request(pd_request), .fast(1'b0), .edge_in(1'b0),
      .sel1(outputs[16]), .sel1_b(outputs[15]), .sel0(outputs[14]), .sel0_b(outputs[13]),
      .mreset(outputs[12]), .samp1(outputs[11]), .samp2(outputs[10]), .boost(outputs[9]),
      .cmp_en(outputs[8]), .cpre(outputs[7]), .count(outputs[6]),
      .count_b(outputs[5]), .frame_rst(outputs[4]), .pd(outputs[3]), .pd_b(outputs[2]),
      .frame_done(outputs[1]), .edge_latched(outputs[0])
  );

  // one line a clock of the frame: step, tick, then the 16 pixel lines from sel1 to pd_b
  always @(posedge clk) begin
    #(TICK / 4.0);
    if (sequencer.state == 2'd1)
      $display("tick %0d %0d %b", sequencer.step, sequencer.tick, outputs[16:2]);
  end

  initial begin
    #100 rst_n = 1'b1;
    #100 pd_request = 1'b0;
    fork
      @(posedge outputs[1]);
      begin
        #20000;
        $display("phase_lines: no frame_done within 20 us");
        $fatal(1);
      end
    join_any
    disable fork;
    $finish;
  end

endmodule
