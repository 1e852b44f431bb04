`timescale 1ns / 1ps

module sequencer_bench;

  localparam real TICK = 25.0;
  localparam int LAST_STEP = 12;
  localparam int MESSAGES = 8;

  // corner codes as sel1 sel0
  localparam logic [1:0] NW = 2'b11;
  localparam logic [1:0] NE = 2'b01;
  localparam logic [1:0] SW = 2'b10;
  localparam logic [1:0] SE = 2'b00;

  // mask order, each step as (A, B)
  logic [1:0] corner_a [1:12] = '{NW, SW, NE, SE, NW, NE, SW, SE, NW, SE, NE, SW};
  logic [1:0] corner_b [1:12] = '{SW, NW, SE, NE, NE, NW, SE, SW, SE, NW, SW, NE};

  // tick tables, 1 MHz then fast
  int step_ticks   [2] = '{40, 20};
  int mreset_fall  [2] = '{2, 1};
  int samp1_fall   [2] = '{8, 5};
  int boost_rise   [2] = '{9, 6};
  int samp2_fall   [2] = '{18, 9};
  int select_b     [2] = '{19, 10};
  int compare_rise [2] = '{20, 11};
  int preset_fall  [2] = '{25, 13};
  int count_b_fall [2] = '{36, 17};
  int count_rise   [2] = '{37, 18};
  int count_fall   [2] = '{39, 19};

  string mode_name [2] = '{"1 MHz", "fast"};
  string line_name [15] = '{"sel1", "sel1_b", "sel0", "sel0_b", "mreset", "samp1", "samp2", "boost",
                            "cmp_en", "cpre", "count", "count_b", "frame_rst", "pd", "pd_b"};

  // sequencer and pixel model
  logic clk = 1'b0;
  logic rst_n;
  logic pd_request;
  logic fast;
  real i_nw, i_ne, i_sw, i_se;
  wire edge_bit;
  wire sel1, sel1_b, sel0, sel0_b, mreset, samp1, samp2, boost;
  wire cmp_en, cpre, count, count_b, frame_rst, pd, pd_b;
  wire frame_done, edge_latched;

  always #(TICK / 2.0) clk = ~clk;

  sequencer sequencer (
      .clk(clk), .rst_n(rst_n), .pd_request(pd_request), .fast(fast), .edge_in(edge_bit),
      .sel1(sel1), .sel1_b(sel1_b), .sel0(sel0), .sel0_b(sel0_b),
      .mreset(mreset), .samp1(samp1), .samp2(samp2), .boost(boost),
      .cmp_en(cmp_en), .cpre(cpre), .count(count), .count_b(count_b),
      .frame_rst(frame_rst), .pd(pd), .pd_b(pd_b),
      .frame_done(frame_done), .edge_latched(edge_latched)
  );

  pixel_model pixel (
      .i_nw(i_nw), .i_ne(i_ne), .i_sw(i_sw), .i_se(i_se),
      .sel1(sel1), .sel1_b(sel1_b), .sel0(sel0), .sel0_b(sel0_b),
      .mreset(mreset), .samp1(samp1), .samp2(samp2), .boost(boost),
      .cmp_en(cmp_en), .cpre(cpre), .count(count), .count_b(count_b),
      .frame_rst(frame_rst), .pd(pd), .pd_b(pd_b), .edge_bit(edge_bit)
  );

  wire [14:0] lines = {sel1, sel1_b, sel0, sel0_b, mreset, samp1, samp2, boost,
                       cmp_en, cpre, count, count_b, frame_rst, pd, pd_b};

  function automatic string name_of(input int bit_index);
    return line_name[14 - bit_index];
  endfunction

  // failure book-keeping
  typedef enum int {
    TICK_TABLE, TICK_GAP, MASK_ORDER, RESET_STEP, FRAME_END, RELEASE, POWER_DOWN, EDGE_BIT, SCHEDULE
  } check_t;
  string check_name [9] = '{"tick table", "tick gap", "mask order", "reset step", "frame end",
                            "release", "power-down", "edge bit", "schedule"};
  int failed [9];
  int judged [9];
  int failures = 0;

  function automatic void judge(input check_t check, input bit pass, input string message);
    judged[check]++;
    if (!pass) begin
      failed[check]++;
      failures++;
      if (failed[check] <= MESSAGES) $display("FAIL %s: %s at %0.1f ns", check_name[check], message, $realtime);
    end
  endfunction

  // patterns
  localparam int PATTERNS = 12;
  int pattern_count = 0;
  real pattern_current [1:PATTERNS][0:3];
  bit pattern_edge [1:PATTERNS];
  bit pattern_read [1:PATTERNS];

  task automatic read_patterns(input string path);
    int fd, fields, number, edge_expected;
    real nw, ne, sw, se;
    string line, kind;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the pattern table %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%d %s %f %f %f %f %d", number, kind, nw, ne, sw, se, edge_expected);
      if (fields != 7 || number < 1 || number > PATTERNS || edge_expected > 1 || edge_expected < 0)
        $fatal(1, "unreadable pattern line: %s", line);
      if (pattern_read[number]) $fatal(1, "pattern %0d appears twice", number);
      pattern_read[number] = 1'b1;
      pattern_current[number][0] = nw * 1e-9;
      pattern_current[number][1] = ne * 1e-9;
      pattern_current[number][2] = sw * 1e-9;
      pattern_current[number][3] = se * 1e-9;
      pattern_edge[number] = edge_expected;
      pattern_count++;
    end
    $fclose(fd);
    if (pattern_count != PATTERNS)
      $fatal(1, "the pattern table holds %0d patterns, not %0d", pattern_count, PATTERNS);
  endtask

  // expected phase lines at one tick of a frame, step 0 being the reset step
  function automatic logic [14:0] expected_lines(input int mode, input int step, input int tick);
    logic [1:0] corner;
    logic [10:0] phases;
    if (step == 0) begin
      // memory held in reset, comparator in preset, counter cleared
      corner = corner_a[1];
      phases = 11'b111_0010_1101;
    end else begin
      corner = tick < select_b[mode] ? corner_a[step] : corner_b[step];
      phases = {tick < mreset_fall[mode], tick < samp1_fall[mode], tick < samp2_fall[mode],
                tick >= boost_rise[mode], tick >= compare_rise[mode], tick < preset_fall[mode],
                tick >= count_rise[mode] && tick < count_fall[mode], tick < count_b_fall[mode],
                3'b001};
    end
    return {corner[1], ~corner[1], corner[0], ~corner[0], phases};
  endfunction

  // inputs as the sequencer samples them
  logic pd_request_sampled, fast_sampled;
  always @(posedge clk) begin
    pd_request_sampled = pd_request;
    fast_sampled = fast;
  end

  // edge times of every line
  real edge_time [15];
  int edges_in_tick [15];
  logic [14:0] lines_before = '0;
  always @(lines) begin
    for (int bit_index = 0; bit_index < 15; bit_index++)
      if (lines[bit_index] !== lines_before[bit_index]) begin
        edge_time[bit_index] = $realtime;
        edges_in_tick[bit_index]++;
      end
    lines_before = lines;
  end

  real done_time, latch_time, pd_time;
  always @(posedge frame_done) done_time = $realtime;
  always @(edge_latched) latch_time = $realtime;
  always @(posedge pd) pd_time = $realtime;

  // frame monitor, sampling in the middle of every tick
  typedef enum int {OUTSIDE, IN_FRAME, AT_DONE} phase_t;
  phase_t phase = OUTSIDE;
  int mode, step, tick;
  int frames_judged = 0;
  int frame_pattern;
  bit frame_edge, latched_before, latched_now;
  int current_pattern = 1;
  logic [14:0] expected, expected_last, lines_last;

  function automatic string where_in_frame();
    return $sformatf("%s step %0d tick %0d", mode_name[mode], step, tick);
  endfunction

  task automatic start_frame();
    phase = IN_FRAME;
    mode = fast_sampled;
    step = 0;
    tick = 0;
    frame_pattern = current_pattern;
    frame_edge = pattern_edge[current_pattern];
    latched_before = edge_latched;
  endtask

  task automatic judge_tick();
    logic [14:0] wrong, changed, expected_changed;
    check_t check;
    expected = expected_lines(mode, step, tick);
    wrong = expected ^ lines;
    for (int bit_index = 0; bit_index < 15; bit_index++) begin
      if (step == 0) check = RESET_STEP;
      else if (bit_index >= 11) check = MASK_ORDER;
      else check = TICK_TABLE;
      judge(check, !wrong[bit_index],
            $sformatf("%s is %b at %s, the table has %b", name_of(bit_index), lines[bit_index],
                      where_in_frame(), expected[bit_index]));
    end
    judge(FRAME_END, frame_done === 1'b0, $sformatf("frame_done is high at %s", where_in_frame()));
    judge(FRAME_END, edge_latched === latched_before,
          $sformatf("edge_latched moves at %s, before the frame ends", where_in_frame()));

    // edges of different lines are one event of the table or at least a tick apart
    if (step != 0 || tick != 0) begin
      changed = lines ^ lines_last;
      expected_changed = expected ^ expected_last;
      for (int bit_index = 0; bit_index < 15; bit_index++) begin
        if (!changed[bit_index]) continue;
        judge(TICK_GAP, edges_in_tick[bit_index] == 1,
              $sformatf("%s switches %0d times in the tick before %s", name_of(bit_index),
                        edges_in_tick[bit_index], where_in_frame()));
        for (int other = 0; other < 15; other++) begin
          if (other == bit_index || (changed[other] && other < bit_index)) continue;
          if (edge_time[bit_index] - edge_time[other] >= TICK - 0.001) continue;
          if (edge_time[bit_index] == edge_time[other])
            judge(TICK_GAP, expected_changed[bit_index] && expected_changed[other],
                  $sformatf("%s and %s switch on one edge before %s, which the table keeps apart",
                            name_of(bit_index), name_of(other), where_in_frame()));
          else
            judge(TICK_GAP, 1'b0, $sformatf("%s and %s switch %0.3f ns apart, before %s",
                                            name_of(bit_index), name_of(other),
                                            edge_time[bit_index] - edge_time[other], where_in_frame()));
        end
      end
    end
    expected_last = expected;
  endtask

  task automatic judge_done();
    judge(FRAME_END, frame_done === 1'b1,
          $sformatf("no frame_done after step 12 of a %s frame", mode_name[mode]));
    judge(FRAME_END, pd === 1'b0 && count === 1'b0 && frame_rst === 1'b0,
          "pd, count or frame_rst high while frame_done is high");
    judge(EDGE_BIT, edge_bit === frame_edge,
          $sformatf("pattern %0d (%s) gives the pixel edge %b at frame_done, expected %b",
                    frame_pattern, mode_name[mode], edge_bit, frame_edge));
    phase = AT_DONE;
  endtask

  task automatic judge_after_done();
    judge(EDGE_BIT, edge_latched === frame_edge,
          $sformatf("pattern %0d (%s) latched %b, expected %b", frame_pattern, mode_name[mode],
                    edge_latched, frame_edge));
    if (edge_latched !== latched_before) begin
      judge(FRAME_END, latch_time - done_time >= TICK - 0.001,
            $sformatf("the edge is latched %0.1f ns after frame_done rises", latch_time - done_time));
    end
    frames_judged++;
    if (pd_request_sampled) begin
      judge(FRAME_END, pd === 1'b1, "pd is not high on the tick after the latch, with pd requested");
      if (pd === 1'b1 && edge_latched !== latched_before)
        judge(FRAME_END, pd_time >= latch_time, "pd rises before the edge is latched");
      phase = OUTSIDE;
    end else begin
      judge(FRAME_END, frame_rst === 1'b1 && pd === 1'b0,
            "no reset step on the tick after frame_done, with no pd requested");
      phase = OUTSIDE;
    end
  endtask

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (phase == OUTSIDE) begin
        if (frame_rst === 1'b1) begin
          start_frame();
        end else begin
          judge(RELEASE, pd_request_sampled !== 1'b0,
                "no reset step on the first tick after pd_request falls");
          judge(POWER_DOWN, pd === 1'b1 && pd_b === 1'b0, "pd or pd_b wrong outside a frame");
          judge(POWER_DOWN, edge_bit === 1'b0, "the pixel edge is not clamped low in power-down");
          judge(POWER_DOWN, edge_latched === latched_now,
                "edge_latched does not hold the last frame's bit in power-down");
          judge(POWER_DOWN, frame_done === 1'b0, "frame_done high in power-down");
        end
      end else if (phase == AT_DONE) begin
        judge_after_done();
        if (phase == OUTSIDE && frame_rst === 1'b1) start_frame();
      end

      if (phase == IN_FRAME) begin
        if (step > LAST_STEP) begin
          judge_done();
        end else begin
          judge_tick();
          tick++;
          if (tick == step_ticks[mode]) begin
            tick = 0;
            step++;
          end
        end
      end
    end
    latched_now = edge_latched;
    lines_last = lines;
    for (int bit_index = 0; bit_index < 15; bit_index++) edges_in_tick[bit_index] = 0;
  end

  // stimulus
  task automatic apply_pattern(input int number);
    current_pattern = number;
    i_nw = pattern_current[number][0];
    i_ne = pattern_current[number][1];
    i_sw = pattern_current[number][2];
    i_se = pattern_current[number][3];
  endtask

  task automatic wait_for_frame_done(input string what);
    int ticks_waited = 0;
    while (frame_done !== 1'b1 && ticks_waited < 2 * 13 * 40) begin
      @(negedge clk);
      ticks_waited++;
    end
    judge(SCHEDULE, frame_done === 1'b1, $sformatf("%s never reaches frame_done", what));
  endtask

  // one frame from power-down, with pd requested again at a step of the frame
  task automatic frame_from_power_down(input int number, input bit fast_mode, input int pd_step);
    apply_pattern(number);
    fast = fast_mode;
    repeat (4) @(negedge clk);
    pd_request = 1'b0;
    repeat (pd_step * step_ticks[fast_mode] + 3) @(negedge clk);
    pd_request = 1'b1;
    wait_for_frame_done($sformatf("pattern %0d", number));
    repeat (6) @(negedge clk);
  endtask

  int frames_run = 0;

  initial begin
    string path;
    if (!$value$plusargs("patterns=%s", path)) path = "tests/cases/patterns";
    read_patterns(path);

    // model at zero error parameters
    pixel.gain_error = 0.0;
    pixel.injection_offset = 0.0;
    pixel.reset_current = 0.0;
    pixel.settling_capacitance = 0.0;
    pixel.divider_ratio = 1.0;
    pixel.threshold = 20e-9;
    pixel.comparator_offset = 0.0;

    // reset into power-down
    rst_n = 1'b0;
    pd_request = 1'b1;
    fast = 1'b0;
    apply_pattern(1);
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);

    // every pattern in both tables, pd requested at a different step each time
    for (int fast_mode = 0; fast_mode < 2; fast_mode++)
      for (int number = 1; number <= PATTERNS; number++) begin
        frame_from_power_down(number, fast_mode, (number + 5 * fast_mode) % 13);
        frames_run++;
      end

    // frames back to back, the pattern changed while frame_done is high
    apply_pattern(10);
    pd_request = 1'b0;
    foreach (pattern_edge[number]) begin
      if (number == 1 || number == 6 || number == 10) begin
        wait_for_frame_done("a frame back to back");
        apply_pattern(number);
        @(negedge clk);
        frames_run++;
      end
    end

    // fast changed in mid-frame takes effect at the next frame
    repeat (6 * step_ticks[0]) @(negedge clk);
    fast = 1'b1;
    wait_for_frame_done("a 1 MHz frame with fast raised in it");
    @(negedge clk);
    frames_run++;
    repeat (6 * step_ticks[1]) @(negedge clk);
    fast = 1'b0;
    pd_request = 1'b1;
    wait_for_frame_done("a fast frame with fast lowered in it");
    repeat (6) @(negedge clk);
    frames_run++;

    judge(SCHEDULE, frames_judged == frames_run,
          $sformatf("%0d frames run, %0d judged", frames_run, frames_judged));
    foreach (check_name[check])
      $display("%-11s %6d judged, %0d failed", check_name[check], judged[check], failed[check]);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
