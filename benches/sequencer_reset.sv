`timescale 1ns / 1ps

module sequencer_reset;

  localparam real TICK = 25.0;

  logic clk = 1'b0;
  logic rst_n;
  logic pd_request;
  logic fast;
  logic edge_in;
  wire [16:0] outputs;

  always #(TICK / 2.0) clk = ~clk;

  sequencer sequencer (
      .clk(clk), .rst_n(rst_n), .pd_request(pd_request), .fast(fast), .edge_in(edge_in),
      .sel1(outputs[16]), .sel1_b(outputs[15]), .sel0(outputs[14]), .sel0_b(outputs[13]),
      .mreset(outputs[12]), .samp1(outputs[11]), .samp2(outputs[10]), .boost(outputs[9]),
      .cmp_en(outputs[8]), .cpre(outputs[7]), .count(outputs[6]),
      .count_b(outputs[5]), .frame_rst(outputs[4]), .pd(outputs[3]), .pd_b(outputs[2]),
      .frame_done(outputs[1]), .edge_latched(outputs[0])
  );

  string output_name [17] = '{"sel1", "sel1_b", "sel0", "sel0_b", "mreset", "samp1", "samp2", "boost",
                              "cmp_en", "cpre", "count", "count_b", "frame_rst", "pd", "pd_b",
                              "frame_done", "edge_latched"};

  // every output at every clock from the first reset on
  bit checking = 1'b0;
  bit seen_unknown [17];
  int clocks_checked = 0;

  always @(posedge clk) begin
    #(TICK / 4.0);
    if (checking) begin
      clocks_checked++;
      for (int bit_index = 0; bit_index < 17; bit_index++)
        if (outputs[16 - bit_index] !== 1'b0 && outputs[16 - bit_index] !== 1'b1 && !seen_unknown[bit_index]) begin
          seen_unknown[bit_index] = 1'b1;
          $display("FAIL %s is %b at %0.1f ns", output_name[bit_index], outputs[16 - bit_index], $realtime);
        end
    end
  end

  // frame_done seen, so the bench can follow the frames
  int frames_done = 0;
  always @(posedge clk) if (outputs[1] === 1'b1) frames_done++;

  task automatic hold_reset(input int ticks);
    rst_n = 1'b0;
    checking = 1'b1;
    repeat (ticks) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic wait_for_frames(input int count);
    int target = frames_done + count;
    int ticks_waited = 0;
    while (frames_done < target && ticks_waited < count * 2 * 13 * 40) begin
      @(negedge clk);
      ticks_waited++;
    end
    if (frames_done < target) $fatal(1, "the sequencer never finished its frames");
  endtask

  initial begin
    int unknown_outputs;
    pd_request = 1'b1;
    fast = 1'b0;
    edge_in = 1'b0;

    // power-up reset, then a frame in each table
    hold_reset(4);
    repeat (8) @(negedge clk);
    pd_request = 1'b0;
    edge_in = 1'b1;
    wait_for_frames(1);
    fast = 1'b1;
    edge_in = 1'b0;
    wait_for_frames(1);

    // reset again in mid-frame, then power-down and release
    repeat (7 * 20 + 3) @(negedge clk);
    hold_reset(3);
    pd_request = 1'b1;
    repeat (20) @(negedge clk);
    pd_request = 1'b0;
    fast = 1'b0;
    wait_for_frames(1);
    pd_request = 1'b1;
    repeat (40) @(negedge clk);

    unknown_outputs = 0;
    foreach (seen_unknown[bit_index]) unknown_outputs += seen_unknown[bit_index];
    $display("%0d clocks checked from the first reset on", clocks_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
