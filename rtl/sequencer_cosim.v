`timescale 1ns / 1ps

// vlnggen reorders separate ports, so the sequencer is reached through one vector each way
module sequencer_cosim (
    input  logic [4:0]  in,
    output logic [16:0] out
);

  sequencer sequencer (
      .rst_n       (in[4]),
      .clk         (in[3]),
      .pd_request  (in[2]),
      .fast        (in[1]),
      .edge_in     (in[0]),
      .sel1        (out[16]),
      .sel1_b      (out[15]),
      .sel0        (out[14]),
      .sel0_b      (out[13]),
      .mreset      (out[12]),
      .samp1       (out[11]),
      .samp2       (out[10]),
      .boost       (out[9]),
      .cmp_en      (out[8]),
      .cpre        (out[7]),
      .count       (out[6]),
      .count_b     (out[5]),
      .frame_rst   (out[4]),
      .pd          (out[3]),
      .pd_b        (out[2]),
      .frame_done  (out[1]),
      .edge_latched(out[0])
  );

endmodule
