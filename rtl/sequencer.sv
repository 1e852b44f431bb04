`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic pd_request,
    input  logic fast,
    input  logic edge_in,
    output logic sel1,
    output logic sel1_b,
    output logic sel0,
    output logic sel0_b,
    output logic mreset,
    output logic samp1,
    output logic samp2,
    output logic boost,
    output logic cmp_en,
    output logic cpre,
    output logic count,
    output logic count_b,
    output logic frame_rst,
    output logic pd,
    output logic pd_b,
    output logic frame_done,
    output logic edge_latched
);

  // corner codes as sel1 sel0
  localparam logic [1:0] NW = 2'b11;
  localparam logic [1:0] NE = 2'b01;
  localparam logic [1:0] SW = 2'b10;
  localparam logic [1:0] SE = 2'b00;

  // The tables are flat vectors because Icarus has no packed-array parameters.

  // mask table, step 1 first, each {corner A, corner B}
  localparam logic [47:0] MASKS = {
    NW, SW, SW, NW, NE, SE, SE, NE,
    NW, NE, NE, NW, SW, SE, SE, SW,
    NW, SE, SE, NW, NE, SW, SW, NE
  };

  localparam logic [3:0] LAST_STEP = 4'd12;

  // tick tables, each {fast step, 1 MHz step}
  localparam logic [11:0] STEP_TICKS   = {6'd20, 6'd40};
  localparam logic [11:0] MRESET_FALL  = {6'd1,  6'd2};
  localparam logic [11:0] SAMP1_FALL   = {6'd5,  6'd8};
  localparam logic [11:0] BOOST_RISE   = {6'd6,  6'd9};
  localparam logic [11:0] SAMP2_FALL   = {6'd9,  6'd18};
  localparam logic [11:0] SELECT_B     = {6'd10, 6'd19};
  localparam logic [11:0] COMPARE_RISE = {6'd11, 6'd20};
  localparam logic [11:0] PRESET_FALL  = {6'd13, 6'd25};
  // The clamp holds x until the next step's reset takes over: with the guard tick unclamped, x and
  // the photodiode of corner B fell below ground at 350 nA.
  localparam logic [11:0] COMPARE_FALL = {6'd20, 6'd40};
  localparam logic [11:0] COUNT_B_FALL = {6'd17, 6'd36};
  localparam logic [11:0] COUNT_RISE   = {6'd18, 6'd37};
  localparam logic [11:0] COUNT_FALL   = {6'd19, 6'd39};

  function automatic logic [5:0] ticks(input logic [11:0] table_entry, input logic fast_mode);
    return fast_mode ? table_entry[11:6] : table_entry[5:0];
  endfunction

  function automatic logic [3:0] mask(input logic [3:0] mask_step);
    return MASKS[4 * (LAST_STEP - mask_step) +: 4];
  endfunction

  typedef enum logic [1:0] {
    POWER_DOWN = 2'd0,
    FRAME      = 2'd1,
    DONE       = 2'd2
  } state_t;

  state_t     state, state_next;
  logic [3:0] step, step_next;
  logic [5:0] tick, tick_next;
  logic       mode, mode_next;

  // next state
  always_comb begin
    state_next = state;
    step_next  = step;
    tick_next  = tick;
    mode_next  = mode;
    case (state)
      FRAME:
        if (tick == ticks(STEP_TICKS, mode) - 6'd1) begin
          tick_next = 6'd0;
          if (step == LAST_STEP) state_next = DONE;
          else step_next = step + 4'd1;
        end else begin
          tick_next = tick + 6'd1;
        end
      default:
        if (!pd_request) begin
          state_next = FRAME;
          step_next  = 4'd0;
          tick_next  = 6'd0;
          mode_next  = fast;
        end else begin
          state_next = POWER_DOWN;
        end
    endcase
  end

  // phase lines for the coming tick
  logic [3:0] mask_next;
  logic [1:0] select_next;
  logic [3:0] select_lines;
  logic [14:0] lines_next;
  logic in_mask;

  always_comb begin
    in_mask = state_next == FRAME && step_next != 4'd0;

    if (state_next == DONE) mask_next = mask(LAST_STEP);
    else if (in_mask) mask_next = mask(step_next);
    else mask_next = mask(4'd1);

    if (state_next == DONE) select_next = mask_next[1:0];
    else if (in_mask && tick_next >= ticks(SELECT_B, mode_next)) select_next = mask_next[1:0];
    else select_next = mask_next[3:2];

    select_lines = {select_next[1], ~select_next[1], select_next[0], ~select_next[0]};

    case (state_next)
      POWER_DOWN: lines_next = 15'b000_0000_0000_0010;
      DONE: lines_next = {select_lines, 7'b000_0010, 4'b1001};
      default:
        if (!in_mask)
          lines_next = {select_lines, 7'b111_0010, 4'b1101};
        else
          lines_next = {select_lines,
                        tick_next < ticks(MRESET_FALL, mode_next),
                        tick_next < ticks(SAMP1_FALL, mode_next),
                        tick_next < ticks(SAMP2_FALL, mode_next),
                        tick_next >= ticks(BOOST_RISE, mode_next),
                        tick_next >= ticks(COMPARE_RISE, mode_next) && tick_next < ticks(COMPARE_FALL, mode_next),
                        // the comparator idles in preset, so its input waits at the trip level
                        tick_next < ticks(PRESET_FALL, mode_next),
                        tick_next >= ticks(COUNT_RISE, mode_next) && tick_next < ticks(COUNT_FALL, mode_next),
                        tick_next < ticks(COUNT_B_FALL, mode_next),
                        3'b001};
    endcase
  end

  // registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= POWER_DOWN;
      step <= 4'd0;
      tick <= 6'd0;
      mode <= 1'b0;
      {sel1, sel1_b, sel0, sel0_b, mreset, samp1, samp2, boost} <= 8'b0;
      {cmp_en, cpre, count, count_b, frame_rst} <= 5'b0;
      pd <= 1'b1;
      pd_b <= 1'b0;
      frame_done <= 1'b0;
      edge_latched <= 1'b0;
    end else begin
      state <= state_next;
      step <= step_next;
      tick <= tick_next;
      mode <= mode_next;
      {sel1, sel1_b, sel0, sel0_b, mreset, samp1, samp2, boost} <= lines_next[14:7];
      {cmp_en, cpre, count, count_b, frame_rst, pd, pd_b} <= lines_next[6:0];
      frame_done <= state_next == DONE;
      if (state == DONE) edge_latched <= edge_in;
    end
  end

endmodule
