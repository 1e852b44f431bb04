`timescale 1ns / 1ps

module array_tb;

  localparam int SIZE = 16;
  localparam int GRID = SIZE + 2;

  // light on the array and its ring of dummy pixels, and the offsets of the array's own pixels
  real light [GRID][GRID];
  real memory_offset [SIZE][SIZE];
  real trip_rising [SIZE][SIZE];
  real trip_falling [SIZE][SIZE];
  logic parameters_read = 1'b0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd_request = 1'b1;
  logic sel1, sel1_b, sel0, sel0_b, mreset, samp1, samp2, boost;
  logic cmp_en, cpre, count, count_b, frame_rst, pd, pd_b;
  logic frame_done, edge_latched;
  logic edge_bits [SIZE][SIZE];

  always #12.5 clk = ~clk;

  sequencer sequencer (
      .clk         (clk),
      .rst_n       (rst_n),
      .pd_request  (pd_request),
      .fast        (1'b0),
      .edge_in     (1'b0),
      .sel1        (sel1),
      .sel1_b      (sel1_b),
      .sel0        (sel0),
      .sel0_b      (sel0_b),
      .mreset      (mreset),
      .samp1       (samp1),
      .samp2       (samp2),
      .boost       (boost),
      .cmp_en      (cmp_en),
      .cpre        (cpre),
      .count       (count),
      .count_b     (count_b),
      .frame_rst   (frame_rst),
      .pd          (pd),
      .pd_b        (pd_b),
      .frame_done  (frame_done),
      .edge_latched(edge_latched)
  );

  // pixel (r, c) sits at (r + 1, c + 1) of the light grid and reads its four diagonal neighbours
  for (genvar r = 0; r < SIZE; r++) begin : row
    for (genvar c = 0; c < SIZE; c++) begin : column
      pixel_model pixel (
          .i_nw     (light[r][c]),
          .i_ne     (light[r][c+2]),
          .i_sw     (light[r+2][c]),
          .i_se     (light[r+2][c+2]),
          .sel1     (sel1),
          .sel1_b   (sel1_b),
          .sel0     (sel0),
          .sel0_b   (sel0_b),
          .mreset   (mreset),
          .samp1    (samp1),
          .samp2    (samp2),
          .boost    (boost),
          .cmp_en   (cmp_en),
          .cpre     (cpre),
          .count    (count),
          .count_b  (count_b),
          .frame_rst(frame_rst),
          .pd       (pd),
          .pd_b     (pd_b),
          .edge_bit (edge_bits[r][c])
      );

      // A trip is I_B less the stored current at which e rises. Steps in which sel1 rises take the
      // rising trip and all others the falling one, which lies nearer to the steps where sel1 holds.
      initial begin
        wait (parameters_read);
        pixel.injection_offset = memory_offset[r][c];
        pixel.comparator_offset = trip_falling[r][c] - pixel.threshold;
        pixel.rising_offset = trip_rising[r][c] - trip_falling[r][c];
      end
    end
  end

  // parameter file: light row by row over the grid, then memory offsets, rising trips and falling
  // trips row by row
  task automatic read_values(input int file, output real value);
    int count;
    count = $fscanf(file, "%f", value);
    if (count != 1) begin
      $display("array_tb: parameter file ends early");
      $fatal(1);
    end
  endtask

  initial begin : parameters
    string path;
    int file;
    if (!$value$plusargs("parameters=%s", path)) begin
      $display("array_tb: no +parameters file");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("array_tb: cannot open %s", path);
      $fatal(1);
    end
    for (int r = 0; r < GRID; r++)
      for (int c = 0; c < GRID; c++) read_values(file, light[r][c]);
    for (int r = 0; r < SIZE; r++)
      for (int c = 0; c < SIZE; c++) read_values(file, memory_offset[r][c]);
    for (int r = 0; r < SIZE; r++)
      for (int c = 0; c < SIZE; c++) read_values(file, trip_rising[r][c]);
    for (int r = 0; r < SIZE; r++)
      for (int c = 0; c < SIZE; c++) read_values(file, trip_falling[r][c]);
    $fclose(file);
    parameters_read = 1'b1;
  end

  // one frame, then the edge bits while frame_done is high
  initial begin : frame
    string path;
    int file;
    if (!$value$plusargs("edges=%s", path)) begin
      $display("array_tb: no +edges file");
      $fatal(1);
    end
    #100 rst_n = 1'b1;
    #100 pd_request = 1'b0;
    fork
      @(posedge frame_done);
      begin
        #20000;
        $display("array_tb: no frame_done within 20 us");
        $fatal(1);
      end
    join_any
    disable fork;
    #5;
    file = $fopen(path, "w");
    for (int r = 0; r < SIZE; r++) begin
      for (int c = 0; c < SIZE; c++) $fwrite(file, "%b", edge_bits[r][c]);
      $fwrite(file, "\n");
    end
    $fclose(file);
    $display("array_tb: frame done at %0.1f ns", $realtime);
    $finish;
  end

endmodule
